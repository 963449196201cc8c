VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 10080 ) ;
COMPONENTS 3 ;
- voter fidra_maj3_1 + PLACED ( 0 0 ) N ;
- fill fidra_fill_1 + PLACED ( 3840 0 ) N ;
- flipped fidra_maj3_1 + PLACED ( 0 5040 ) FS ;
END COMPONENTS
END DESIGN
