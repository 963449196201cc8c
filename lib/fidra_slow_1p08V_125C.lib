library (fidra_slow_1p08V_125C) {
  comment : "Written by python -m fidra.char from ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fidra_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fidra_slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_slew_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 2.5074");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
  }
  cell (fidra_celem_1) {
    area : 24.192;
    cell_leakage_power : 863.31;
    leakage_power () {
      value : 776.06;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 917.3;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 597.52;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 917.78;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 901.76;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 1069.5;
      when : "A&!B&Y";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0042324;
      rise_capacitance : 0.0042413;
      fall_capacitance : 0.0042235;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0041621;
      rise_capacitance : 0.0041615;
      fall_capacitance : 0.0041627;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.10341, 0.21159, 0.38477, 0.86531, 1.3657", \
            "0.13493, 0.24293, 0.41618, 0.89675, 1.3971", \
            "0.21287, 0.32307, 0.49639, 0.97717, 1.4777", \
            "0.36672, 0.49973, 0.67234, 1.1531, 1.6535", \
            "0.45213, 0.61243, 0.78382, 1.2636, 1.764" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.029898, 0.15806, 0.40083, 1.0885, 1.8049", \
            "0.029914, 0.15802, 0.40078, 1.0884, 1.8048", \
            "0.035004, 0.15852, 0.40077, 1.0884, 1.8048", \
            "0.062574, 0.16787, 0.40211, 1.0889, 1.8051", \
            "0.090495, 0.18119, 0.40337, 1.0896, 1.8057" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.13535, 0.2358, 0.36589, 0.72394, 1.0968", \
            "0.16476, 0.26513, 0.39525, 0.75333, 1.1262", \
            "0.23823, 0.34028, 0.47046, 0.82864, 1.2015", \
            "0.38611, 0.51234, 0.64348, 1.0018, 1.3746", \
            "0.46694, 0.61834, 0.75013, 1.1073, 1.4801" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.035178, 0.12312, 0.2839, 0.76235, 1.2621", \
            "0.035178, 0.12309, 0.28384, 0.76224, 1.2619", \
            "0.039148, 0.12346, 0.28382, 0.7622, 1.2619", \
            "0.065793, 0.13762, 0.28728, 0.76333, 1.2625", \
            "0.09377, 0.15369, 0.29088, 0.76433, 1.2638" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.10688, 0.21521, 0.38831, 0.86867, 1.369", \
            "0.13797, 0.24596, 0.41917, 0.89953, 1.3998", \
            "0.21925, 0.32963, 0.50283, 0.98344, 1.4838", \
            "0.36285, 0.49873, 0.67085, 1.1519, 1.6522", \
            "0.43466, 0.5982, 0.76838, 1.2482, 1.7489" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.029928, 0.15808, 0.40088, 1.0885, 1.805", \
            "0.029914, 0.15802, 0.40081, 1.0884, 1.8049", \
            "0.036544, 0.15871, 0.40076, 1.0884, 1.8048", \
            "0.069804, 0.16892, 0.4028, 1.0897, 1.8054", \
            "0.10028, 0.18221, 0.40359, 1.0907, 1.8069" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14128, 0.24188, 0.37189, 0.72979, 1.1025", \
            "0.16903, 0.26936, 0.39933, 0.75711, 1.1298", \
            "0.25159, 0.35347, 0.48348, 0.84141, 1.2141", \
            "0.40811, 0.53786, 0.66811, 1.0273, 1.3999", \
            "0.49136, 0.64696, 0.77662, 1.1339, 1.5073" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.035243, 0.12318, 0.28402, 0.76247, 1.2622", \
            "0.035184, 0.12307, 0.28389, 0.76231, 1.262", \
            "0.040393, 0.12339, 0.28379, 0.76219, 1.2619", \
            "0.074742, 0.13912, 0.28801, 0.76491, 1.2635", \
            "0.10584, 0.15527, 0.29056, 0.76583, 1.2662" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.009203, 0.0095263, 0.0096105, 0.0096608, 0.0096793", \
            "0.0090764, 0.0093773, 0.0094702, 0.0095217, 0.0095392", \
            "0.0088676, 0.0090944, 0.0092138, 0.0092948, 0.009323", \
            "0.0091319, 0.0091518, 0.0092484, 0.0093558, 0.0093982", \
            "0.010016, 0.0098178, 0.0098605, 0.0099495, 0.0099946" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0094001, 0.0097037, 0.0097869, 0.0098398, 0.0098614", \
            "0.0092967, 0.0095887, 0.0096737, 0.0097241, 0.0097438", \
            "0.0091299, 0.0093546, 0.0094623, 0.0095297, 0.0095549", \
            "0.0094282, 0.0094054, 0.0095013, 0.0095906, 0.0096222", \
            "0.0104, 0.010112, 0.010151, 0.010227, 0.010259" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0099027, 0.010248, 0.010325, 0.010357, 0.010366", \
            "0.0097145, 0.010024, 0.010124, 0.010163, 0.010172", \
            "0.0093488, 0.0095558, 0.0096801, 0.0097629, 0.009785", \
            "0.0097525, 0.0097224, 0.0098089, 0.0099132, 0.0099553", \
            "0.010905, 0.010625, 0.010652, 0.010734, 0.010779" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0095878, 0.0099106, 0.0099846, 0.010022, 0.010036", \
            "0.0093479, 0.0096524, 0.0097357, 0.0097735, 0.009786", \
            "0.0090267, 0.0092266, 0.0093397, 0.0094045, 0.0094242", \
            "0.009573, 0.0094717, 0.0095548, 0.009644, 0.0096752", \
            "0.01084, 0.010437, 0.010454, 0.010524, 0.010559" \
          );
        }
      }
    }
  }
  cell (fidra_dly_1) {
    area : 21.773;
    cell_leakage_power : 1368.8;
    leakage_power () {
      value : 1469.7;
      when : "!A";
    }
    leakage_power () {
      value : 1268;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0016884;
      rise_capacitance : 0.0016884;
      fall_capacitance : 0.0016883;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.57766, 0.70678, 0.89125, 1.3895, 1.9072", \
            "0.61319, 0.7423, 0.92674, 1.425, 1.9427", \
            "0.7168, 0.84593, 1.0304, 1.5287, 2.0464", \
            "0.99809, 1.1273, 1.3119, 1.8103, 2.3281", \
            "1.2385, 1.368, 1.5526, 2.0511, 2.5689" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.051514, 0.18216, 0.42956, 1.1373, 1.8781", \
            "0.051519, 0.18217, 0.42949, 1.1372, 1.878", \
            "0.05154, 0.18217, 0.42957, 1.1373, 1.878", \
            "0.051689, 0.18226, 0.42962, 1.1373, 1.8781", \
            "0.052083, 0.18246, 0.42967, 1.1373, 1.878" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.58048, 0.70486, 0.86815, 1.2909, 1.7243", \
            "0.6154, 0.73967, 0.90295, 1.3265, 1.7611", \
            "0.71698, 0.84127, 1.0046, 1.4294, 1.8667", \
            "0.99812, 1.1224, 1.2858, 1.7112, 2.1512", \
            "1.223, 1.3477, 1.511, 1.9365, 2.3766" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.052247, 0.16171, 0.35507, 0.91274, 1.5018", \
            "0.052257, 0.16173, 0.35506, 0.9127, 1.5017", \
            "0.052262, 0.16173, 0.35508, 0.91263, 1.5016", \
            "0.052404, 0.16181, 0.35514, 0.91273, 1.5017", \
            "0.052718, 0.16203, 0.3552, 0.91272, 1.5017" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01435, 0.01457, 0.014697, 0.014742, 0.01474", \
            "0.014238, 0.014453, 0.01458, 0.014627, 0.014625", \
            "0.014064, 0.014277, 0.014405, 0.014455, 0.014454", \
            "0.014138, 0.014348, 0.014474, 0.01453, 0.014532", \
            "0.014626, 0.014829, 0.014951, 0.015009, 0.015015" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014844, 0.015107, 0.015315, 0.016085, 0.016666", \
            "0.014752, 0.014996, 0.015161, 0.015884, 0.016554", \
            "0.014529, 0.014762, 0.014878, 0.015372, 0.01614", \
            "0.0145, 0.014727, 0.014831, 0.014898, 0.015174", \
            "0.014954, 0.015175, 0.015278, 0.015315, 0.015348" \
          );
        }
      }
    }
  }
  cell (fidra_dtmr_1) {
    area : 200.79;
    cell_leakage_power : 8035.5;
    leakage_power () {
      value : 8084.4;
      when : "!D&CLK&!Q";
    }
    leakage_power () {
      value : 7790.2;
      when : "D&CLK&!Q";
    }
    leakage_power () {
      value : 8326.6;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 7282.2;
      when : "D&CLK&Q";
    }
    leakage_power () {
      value : 8860.3;
      when : "!D&CLK&Q";
    }
    leakage_power () {
      value : 8577.1;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 7892.6;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 7470.4;
      when : "D&!CLK&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.011262;
      rise_capacitance : 0.011261;
      fall_capacitance : 0.011262;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "1.1509, 1.2923, 1.814", \
            "1.0157, 1.1571, 1.6788", \
            "0.54404, 0.68548, 1.2009" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "1.2384, 1.3798, 1.8827", \
            "1.1469, 1.2821, 1.7913", \
            "0.86279, 0.99798, 1.5134" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.11449, 0.018765, -0.21081", \
            "0.25535, 0.15338, -0.080885", \
            "0.76366, 0.63513, 0.33993" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00511, -0.067173, -0.17175", \
            "0.10535, 0.001815, -0.073072", \
            "0.38866, 0.2695, 0.15399" \
          );
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.049287, 0.049053, 0.048687, 0.048822, 0.049778");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.047343, 0.047083, 0.046521, 0.046315, 0.047179");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0079577;
      rise_capacitance : 0.0080413;
      fall_capacitance : 0.0078741;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.24003, 0.41192, 1.0841");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.24964, 0.41534, 0.98955");
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.037367, 0.037036, 0.035986, 0.036268, 0.038439");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.048433, 0.048204, 0.047196, 0.047814, 0.050366");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.47862, 0.57703, 0.75028, 1.2305, 1.7306", \
            "0.51525, 0.61381, 0.78724, 1.2673, 1.7675", \
            "0.62089, 0.71952, 0.89325, 1.3733, 1.8734", \
            "0.91855, 1.0172, 1.1908, 1.6708, 2.1708", \
            "1.168, 1.2665, 1.4401, 1.92, 2.4201" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.024834, 0.15517, 0.40181, 1.0895, 1.806", \
            "0.025052, 0.15525, 0.40195, 1.0894, 1.8059", \
            "0.024909, 0.15538, 0.40193, 1.0896, 1.806", \
            "0.025201, 0.15535, 0.40195, 1.0896, 1.8061", \
            "0.025348, 0.15537, 0.40196, 1.0895, 1.806" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.40147, 0.47922, 0.60899, 0.96779, 1.3409", \
            "0.43757, 0.51542, 0.6454, 1.0041, 1.3772", \
            "0.54521, 0.62311, 0.7532, 1.1119, 1.485", \
            "0.83308, 0.91102, 1.041, 1.3997, 1.7728", \
            "1.0685, 1.1465, 1.2765, 1.635, 2.0081" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0226, 0.11157, 0.28288, 0.76258, 1.2623", \
            "0.023113, 0.11178, 0.28313, 0.76249, 1.2622", \
            "0.022779, 0.11188, 0.28301, 0.76242, 1.2622", \
            "0.02286, 0.1117, 0.28312, 0.76268, 1.2624", \
            "0.023034, 0.11192, 0.28313, 0.76257, 1.2624" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.070388, 0.070782, 0.070887, 0.0709, 0.070904", \
            "0.070059, 0.070442, 0.070523, 0.070533, 0.070535", \
            "0.069134, 0.06952, 0.069624, 0.069622, 0.06962", \
            "0.070458, 0.070828, 0.070904, 0.070883, 0.070869", \
            "0.073483, 0.073843, 0.073914, 0.073882, 0.073858" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06981, 0.070236, 0.070421, 0.07064, 0.070751", \
            "0.069455, 0.069873, 0.070041, 0.070253, 0.070362", \
            "0.068152, 0.068562, 0.068727, 0.068924, 0.069029", \
            "0.06823, 0.068627, 0.068773, 0.06893, 0.069014", \
            "0.070468, 0.070859, 0.070985, 0.071118, 0.071189" \
          );
        }
      }
    }
  }
  cell (fidra_fill_1) {
    area : 2.4192;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (fidra_fill_2) {
    area : 4.8384;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (fidra_maj3_1) {
    area : 19.354;
    cell_leakage_power : 959.76;
    leakage_power () {
      value : 618.06;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 826.24;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1146.1;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 803.63;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 715.78;
      when : "A&B&C";
    }
    leakage_power () {
      value : 1297.8;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 819.17;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1451.3;
      when : "A&B&!C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0060023;
      rise_capacitance : 0.0060599;
      fall_capacitance : 0.0059447;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0062598;
      rise_capacitance : 0.0062993;
      fall_capacitance : 0.0062204;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0031918;
      rise_capacitance : 0.0031918;
      fall_capacitance : 0.0031918;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "(A&B)|(B&C)|(C&A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.11056, 0.21345, 0.38762, 0.8689, 1.3696", \
            "0.14255, 0.24473, 0.41853, 0.89948, 1.4001", \
            "0.22168, 0.32603, 0.50004, 0.98115, 1.4817", \
            "0.39022, 0.51073, 0.68554, 1.1676, 1.6683", \
            "0.51671, 0.65989, 0.83609, 1.3181, 1.8192" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028703, 0.15727, 0.40376, 1.0914, 1.8078", \
            "0.028189, 0.15663, 0.40311, 1.0913, 1.8077", \
            "0.032517, 0.15754, 0.40321, 1.0908, 1.8072", \
            "0.055772, 0.16676, 0.40705, 1.0929, 1.8085", \
            "0.078046, 0.18259, 0.41217, 1.0956, 1.8108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14537, 0.23579, 0.36798, 0.72642, 1.0959", \
            "0.17265, 0.26301, 0.39524, 0.75413, 1.1244", \
            "0.2459, 0.33841, 0.47093, 0.83059, 1.2024", \
            "0.40983, 0.521, 0.65709, 1.0186, 1.3923", \
            "0.53432, 0.66664, 0.80793, 1.1697, 1.5439" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032444, 0.12086, 0.28918, 0.76777, 1.2674", \
            "0.032446, 0.12084, 0.28911, 0.76761, 1.2672", \
            "0.03598, 0.12208, 0.28938, 0.76764, 1.2672", \
            "0.057544, 0.13749, 0.2971, 0.77145, 1.2696", \
            "0.079052, 0.15736, 0.30724, 0.77538, 1.2736" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.11063, 0.21367, 0.3879, 0.86921, 1.3699", \
            "0.13998, 0.24268, 0.41698, 0.89825, 1.3989", \
            "0.22221, 0.32692, 0.50129, 0.98285, 1.4836", \
            "0.3876, 0.50859, 0.68318, 1.1662, 1.6669", \
            "0.5053, 0.65005, 0.82487, 1.3071, 1.8089" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028728, 0.15733, 0.40385, 1.0915, 1.8079", \
            "0.028737, 0.15725, 0.40372, 1.0913, 1.8078", \
            "0.034302, 0.15839, 0.40378, 1.0913, 1.8077", \
            "0.061736, 0.1674, 0.40815, 1.0941, 1.8092", \
            "0.086144, 0.18431, 0.41281, 1.0974, 1.8125" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1457, 0.23618, 0.36832, 0.72667, 1.0961", \
            "0.17103, 0.26126, 0.39334, 0.75196, 1.122", \
            "0.25512, 0.34726, 0.47956, 0.83894, 1.2106", \
            "0.43378, 0.54537, 0.6805, 1.0431, 1.4166", \
            "0.56376, 0.69766, 0.8364, 1.1977, 1.5725" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032488, 0.12094, 0.28934, 0.76796, 1.2676", \
            "0.032447, 0.12085, 0.28912, 0.76768, 1.2673", \
            "0.036854, 0.12198, 0.28929, 0.76758, 1.2672", \
            "0.064243, 0.13824, 0.29773, 0.77295, 1.2704", \
            "0.088433, 0.15964, 0.30671, 0.77673, 1.276" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.097635, 0.20078, 0.37413, 0.85458, 1.3549", \
            "0.12819, 0.23086, 0.40442, 0.88499, 1.3854", \
            "0.20696, 0.31146, 0.48516, 0.96631, 1.4669", \
            "0.35794, 0.48403, 0.65812, 1.1395, 1.6396", \
            "0.46244, 0.61871, 0.79633, 1.2767, 1.7774" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028161, 0.15692, 0.40263, 1.0903, 1.8072", \
            "0.028204, 0.15697, 0.40264, 1.0903, 1.8072", \
            "0.034867, 0.15893, 0.4031, 1.0908, 1.8072", \
            "0.063937, 0.1747, 0.40749, 1.0924, 1.8077", \
            "0.090416, 0.20255, 0.416, 1.0953, 1.8102" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12732, 0.21728, 0.34917, 0.70671, 1.0757", \
            "0.1546, 0.24443, 0.37645, 0.73446, 1.1042", \
            "0.23651, 0.3289, 0.46072, 0.81953, 1.1909", \
            "0.40165, 0.51448, 0.65021, 1.0114, 1.3846", \
            "0.52181, 0.65916, 0.80457, 1.1653, 1.5392" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.031865, 0.1203, 0.28885, 0.76597, 1.2655", \
            "0.031896, 0.12035, 0.28887, 0.76598, 1.2655", \
            "0.037299, 0.122, 0.28852, 0.76677, 1.2664", \
            "0.066047, 0.13898, 0.30082, 0.77073, 1.2682", \
            "0.092025, 0.1629, 0.31636, 0.7751, 1.2728" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0077795, 0.0081484, 0.00826, 0.0083421, 0.0083801", \
            "0.0071612, 0.007505, 0.0076022, 0.0081061, 0.008142", \
            "0.0070287, 0.0072996, 0.0074294, 0.0075133, 0.0075407", \
            "0.0081325, 0.0082061, 0.0083289, 0.0084702, 0.0085332", \
            "0.0098157, 0.0097296, 0.0098082, 0.0099343, 0.010001" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0073858, 0.0077397, 0.0078522, 0.0079954, 0.0081126", \
            "0.0071506, 0.0074863, 0.0076005, 0.0077693, 0.0079475", \
            "0.0070522, 0.0073156, 0.0074497, 0.0076281, 0.0078923", \
            "0.0078035, 0.0078537, 0.0079744, 0.0080951, 0.0082225", \
            "0.00951, 0.0093723, 0.0094526, 0.0095617, 0.0096172" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0078628, 0.0082475, 0.0083609, 0.008439, 0.0084753", \
            "0.0075185, 0.0078595, 0.0079916, 0.0080787, 0.0081148", \
            "0.0073775, 0.0076124, 0.0077626, 0.0078878, 0.0079366", \
            "0.0085495, 0.008582, 0.0086957, 0.0088344, 0.0088979", \
            "0.010639, 0.010492, 0.010557, 0.010677, 0.010741" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0076467, 0.0080094, 0.0081163, 0.008249, 0.0083609", \
            "0.0072508, 0.0075846, 0.0076979, 0.0078584, 0.0080305", \
            "0.0071685, 0.007403, 0.0075406, 0.00772, 0.0079798", \
            "0.0083266, 0.00832, 0.0084351, 0.0085612, 0.008691", \
            "0.010311, 0.010091, 0.010158, 0.010269, 0.010329" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0063179, 0.0063788, 0.006436, 0.0064516, 0.0068224", \
            "0.006147, 0.0061286, 0.0062218, 0.0062579, 0.0066534", \
            "0.0061467, 0.0060688, 0.006505, 0.0066077, 0.0066424", \
            "0.007394, 0.0071962, 0.0072909, 0.0073972, 0.0074386", \
            "0.0095314, 0.0092154, 0.0092544, 0.0093444, 0.0093897" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0063612, 0.0067017, 0.0064207, 0.006492, 0.0065568", \
            "0.0061542, 0.0064692, 0.0061931, 0.0063052, 0.0064353", \
            "0.0061908, 0.0064148, 0.0065403, 0.0066981, 0.0069351", \
            "0.0074236, 0.007409, 0.007288, 0.0073835, 0.0074922", \
            "0.0094927, 0.0092623, 0.0091725, 0.0092508, 0.0092918" \
          );
        }
      }
    }
  }
}
