/* Each entry is its table's prefix followed by its positions along index_1 and index_2, counted from 1. */
library (fidra_probe_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  // Slew first, load second, as the kit writes them.
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1, 0.3");
  }
  /* Load first, slew second, with the indices in the template alone. */
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1, 0.3");
    index_2 ("0.01, 0.1, 1");
  }
  cell (fidra_maj3_1) {
    area : 19.354;
    pin (A, B, C) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "(A*B)+(B*C)+(C*A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.111, 0.112, 0.113, 0.114", \
            "0.121, 0.122, 0.123, 0.124", \
            "0.131, 0.132, 0.133, 0.134" \
          );
        }
        rise_transition (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.911, 0.912, 0.913, 0.914", \
            "0.921, 0.922, 0.923, 0.924", \
            "0.931, 0.932, 0.933, 0.934" \
          );
        }
        cell_fall (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.211, 0.212, 0.213, 0.214", \
            "0.221, 0.222, 0.223, 0.224", \
            "0.231, 0.232, 0.233, 0.234" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A&!C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.611, 0.612, 0.613, 0.614", \
            "0.621, 0.622, 0.623, 0.624", \
            "0.631, 0.632, 0.633, 0.634" \
          );
        }
        cell_fall (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.011, 0.012, 0.013, 0.014", \
            "0.021, 0.022, 0.023, 0.024", \
            "0.031, 0.032, 0.033, 0.034" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.411, 0.412, 0.413, 0.414", \
            "0.421, 0.422, 0.423, 0.424", \
            "0.431, 0.432, 0.433, 0.434" \
          );
        }
        cell_rise (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.311, 0.312, 0.313, 0.314", \
            "0.321, 0.322, 0.323, 0.324", \
            "0.331, 0.332, 0.333, 0.334" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_by_load) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.511, 0.512, 0.513, 0.514", \
            "0.521, 0.522, 0.523, 0.524", \
            "0.531, 0.532, 0.533, 0.534" \
          );
        }
      }
    }
  }
  cell (fidra_celem_1) {
    area : 24.192;
    // dont_use : true;
    statetable ("A B", "IQ") {
      table : "L L : - : L ,\
               H H : - : H ,\
               L H : - : N ,\
               H L : - : N ";
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733", \
            "0.741, 0.742, 0.743" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "0.811, 0.812, 0.813", \
            "0.821, 0.822, 0.823", \
            "0.831, 0.832, 0.833", \
            "0.841, 0.842, 0.843" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          values ( \
            "1.111, 1.112, 1.113", \
            "1.121, 1.122, 1.123", \
            "1.131, 1.132, 1.133", \
            "1.141, 1.142, 1.143" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "1.211, 1.212, 1.213", \
            "1.221, 1.222, 1.223", \
            "1.231, 1.232, 1.233", \
            "1.241, 1.242, 1.243" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.5");
        }
      }
    }
  }
  cell (fidra_fill_1) {
    area : 2.419;
  }
  cell (fidra_fill_2) {
    area : 4.838;
  }
}
