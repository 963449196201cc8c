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
      capacitance : 0.0045346;
      rise_capacitance : 0.0045348;
      fall_capacitance : 0.0045343;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0042584;
      rise_capacitance : 0.00426;
      fall_capacitance : 0.0042567;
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
            "0.10344, 0.21163, 0.38481, 0.86534, 1.3657", \
            "0.13495, 0.24296, 0.41621, 0.89678, 1.3972", \
            "0.21291, 0.32311, 0.49643, 0.97722, 1.4777", \
            "0.36676, 0.4998, 0.67245, 1.1532, 1.6536", \
            "0.45217, 0.61261, 0.78403, 1.2638, 1.7642" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.029885, 0.1581, 0.40084, 1.0885, 1.8049", \
            "0.029901, 0.15805, 0.40079, 1.0884, 1.8048", \
            "0.034991, 0.15855, 0.40078, 1.0884, 1.8048", \
            "0.062534, 0.16798, 0.40217, 1.0889, 1.8051", \
            "0.090424, 0.18143, 0.40342, 1.0896, 1.8058" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.13742, 0.23792, 0.36802, 0.72606, 1.0989", \
            "0.16663, 0.26704, 0.39718, 0.75525, 1.1281", \
            "0.23996, 0.34194, 0.47213, 0.83032, 1.2032", \
            "0.38841, 0.51446, 0.64561, 1.0039, 1.3767", \
            "0.4699, 0.62112, 0.75295, 1.1102, 1.4829" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.035193, 0.12321, 0.28392, 0.76235, 1.2621", \
            "0.035194, 0.12317, 0.28387, 0.76224, 1.2619", \
            "0.039077, 0.12348, 0.28382, 0.76222, 1.2619", \
            "0.065499, 0.13763, 0.28728, 0.76332, 1.2625", \
            "0.093314, 0.15377, 0.2909, 0.76432, 1.2638" \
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
            "0.10689, 0.21523, 0.38834, 0.8687, 1.369", \
            "0.13799, 0.24598, 0.41919, 0.89955, 1.3998", \
            "0.21926, 0.32965, 0.50285, 0.98346, 1.4838", \
            "0.36283, 0.49879, 0.6709, 1.152, 1.6522", \
            "0.43462, 0.5984, 0.76857, 1.2483, 1.7491" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.029916, 0.15812, 0.40089, 1.0885, 1.805", \
            "0.029901, 0.15805, 0.40082, 1.0884, 1.8049", \
            "0.036527, 0.15875, 0.40077, 1.0884, 1.8048", \
            "0.069763, 0.16904, 0.4028, 1.0897, 1.8054", \
            "0.1002, 0.1825, 0.40358, 1.0907, 1.8069" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14143, 0.24205, 0.37208, 0.72997, 1.1027", \
            "0.16923, 0.26958, 0.39956, 0.75734, 1.13", \
            "0.25193, 0.3538, 0.48383, 0.84176, 1.2145", \
            "0.40918, 0.53888, 0.66914, 1.0283, 1.401", \
            "0.49296, 0.64862, 0.77829, 1.1356, 1.5089" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.035257, 0.12327, 0.28404, 0.76247, 1.2622", \
            "0.035198, 0.12316, 0.28391, 0.7623, 1.262", \
            "0.040343, 0.12347, 0.28381, 0.7622, 1.2619", \
            "0.074509, 0.13927, 0.288, 0.7649, 1.2635", \
            "0.10546, 0.15555, 0.2906, 0.76582, 1.2662" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.009312, 0.0096357, 0.0097198, 0.0097699, 0.0097884", \
            "0.0091831, 0.0094841, 0.0095771, 0.0096286, 0.0096461", \
            "0.0089665, 0.0091933, 0.0093127, 0.0093937, 0.0094219", \
            "0.0092251, 0.009245, 0.0093416, 0.0094491, 0.0094915", \
            "0.010106, 0.009909, 0.0099517, 0.01004, 0.010086" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0094937, 0.0097992, 0.0098822, 0.0099343, 0.0099557", \
            "0.0093751, 0.0096687, 0.0097537, 0.0098035, 0.0098229", \
            "0.0091752, 0.0094004, 0.0095085, 0.0095758, 0.0096008", \
            "0.0094365, 0.0094147, 0.0095108, 0.0096004, 0.0096319", \
            "0.010397, 0.010111, 0.010151, 0.010227, 0.01026" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0098994, 0.010245, 0.010322, 0.010354, 0.010363", \
            "0.0097105, 0.010019, 0.010119, 0.010159, 0.010168", \
            "0.0093424, 0.0095493, 0.0096738, 0.0097565, 0.0097787", \
            "0.0097434, 0.0097147, 0.0098007, 0.0099052, 0.0099473", \
            "0.010895, 0.010616, 0.010643, 0.010725, 0.01077" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0096284, 0.0099498, 0.010025, 0.010062, 0.010076", \
            "0.009392, 0.0096954, 0.0097789, 0.0098171, 0.0098298", \
            "0.0090749, 0.0092741, 0.0093876, 0.0094525, 0.0094722", \
            "0.0096266, 0.0095249, 0.0096075, 0.0096975, 0.0097292", \
            "0.010892, 0.010491, 0.010509, 0.010579, 0.010614" \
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
      capacitance : 0.0019064;
      rise_capacitance : 0.0019064;
      fall_capacitance : 0.0019063;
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
            "0.58094, 0.71007, 0.89454, 1.3928, 1.9105", \
            "0.61632, 0.74543, 0.92988, 1.4281, 1.9458", \
            "0.72009, 0.84923, 1.0337, 1.532, 2.0497", \
            "1.0037, 1.1329, 1.3175, 1.8159, 2.3336", \
            "1.246, 1.3756, 1.5601, 2.0586, 2.5764" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.051532, 0.18217, 0.42956, 1.1373, 1.8781", \
            "0.051553, 0.18218, 0.42951, 1.1372, 1.878", \
            "0.051538, 0.18218, 0.42958, 1.1373, 1.878", \
            "0.051714, 0.18226, 0.42962, 1.1373, 1.8781", \
            "0.052102, 0.18248, 0.42968, 1.1373, 1.878" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.58434, 0.70874, 0.87202, 1.2948, 1.7282", \
            "0.61907, 0.74335, 0.90664, 1.3302, 1.7648", \
            "0.7207, 0.84499, 1.0083, 1.4332, 1.8704", \
            "1.004, 1.1283, 1.2917, 1.7171, 2.1571", \
            "1.2307, 1.3554, 1.5188, 1.9443, 2.3843" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.052266, 0.16172, 0.35508, 0.91275, 1.5018", \
            "0.052274, 0.16174, 0.35509, 0.91272, 1.5017", \
            "0.052274, 0.16174, 0.35508, 0.91264, 1.5017", \
            "0.052416, 0.16182, 0.35515, 0.91272, 1.5018", \
            "0.052738, 0.16205, 0.35521, 0.91274, 1.5017" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014452, 0.014672, 0.014799, 0.014844, 0.014842", \
            "0.014325, 0.01454, 0.014667, 0.014714, 0.014711", \
            "0.014135, 0.014347, 0.014475, 0.014525, 0.014525", \
            "0.014195, 0.014405, 0.014531, 0.014587, 0.014588", \
            "0.014678, 0.01488, 0.015002, 0.015061, 0.015067" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014976, 0.01524, 0.01545, 0.016228, 0.016813", \
            "0.014871, 0.015115, 0.015281, 0.016011, 0.016684", \
            "0.014633, 0.014866, 0.014982, 0.01548, 0.016252", \
            "0.014589, 0.014815, 0.014919, 0.014987, 0.015265", \
            "0.015037, 0.015258, 0.015361, 0.015399, 0.015432" \
          );
        }
      }
    }
  }
  cell (fidra_dtmr_1) {
    area : 203.21;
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
      capacitance : 0.011774;
      rise_capacitance : 0.011773;
      fall_capacitance : 0.011774;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "1.1604, 1.3019, 1.8298", \
            "1.0252, 1.1667, 1.6946", \
            "0.5536, 0.69504, 1.2167" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "1.2479, 1.3894, 1.8985", \
            "1.1565, 1.2917, 1.8071", \
            "0.87235, 1.0075, 1.5229" \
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
            "0.11449, 0.018765, -0.20925", \
            "0.25535, 0.15338, -0.080885", \
            "0.76366, 0.63513, 0.33993" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00511, -0.067173, -0.17019", \
            "0.10535, 0.001815, -0.073072", \
            "0.38866, 0.2695, 0.15399" \
          );
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.04975, 0.049485, 0.049087, 0.049195, 0.050139");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.047816, 0.047528, 0.046934, 0.046699, 0.047551");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0081816;
      rise_capacitance : 0.0082661;
      fall_capacitance : 0.0080972;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.23762, 0.41192, 1.0841");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.24964, 0.41534, 0.98955");
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.037223, 0.036889, 0.035852, 0.036148, 0.038325");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.048356, 0.048121, 0.047122, 0.04775, 0.050305");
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
            "0.47873, 0.57715, 0.7504, 1.2306, 1.7307", \
            "0.51534, 0.61392, 0.78734, 1.2674, 1.7676", \
            "0.62101, 0.71966, 0.89339, 1.3734, 1.8735", \
            "0.91865, 1.0173, 1.1909, 1.6709, 2.1709", \
            "1.168, 1.2666, 1.4402, 1.9201, 2.4201" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.024884, 0.1552, 0.40184, 1.0896, 1.8061", \
            "0.025113, 0.15528, 0.40198, 1.0895, 1.8059", \
            "0.024985, 0.15541, 0.40195, 1.0896, 1.806", \
            "0.025253, 0.15538, 0.40197, 1.0896, 1.8061", \
            "0.025386, 0.1554, 0.40198, 1.0895, 1.8061" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.40206, 0.47983, 0.6096, 0.9684, 1.3415", \
            "0.43815, 0.51603, 0.64601, 1.0048, 1.3779", \
            "0.54577, 0.62371, 0.7538, 1.1125, 1.4856", \
            "0.83368, 0.91166, 1.0417, 1.4003, 1.7734", \
            "1.0692, 1.1472, 1.2772, 1.6357, 2.0088" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.022577, 0.11159, 0.2829, 0.76259, 1.2623", \
            "0.023057, 0.11178, 0.28315, 0.76251, 1.2622", \
            "0.022759, 0.11191, 0.28305, 0.76245, 1.2622", \
            "0.022791, 0.11176, 0.28313, 0.7627, 1.2624", \
            "0.023215, 0.11195, 0.28315, 0.76262, 1.2624" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.070283, 0.070677, 0.070782, 0.070794, 0.070797", \
            "0.069952, 0.070334, 0.070416, 0.070424, 0.070426", \
            "0.06904, 0.069426, 0.06953, 0.069527, 0.069523", \
            "0.070373, 0.070742, 0.070819, 0.070797, 0.070782", \
            "0.0734, 0.073761, 0.073831, 0.073799, 0.073774" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.069763, 0.070189, 0.070375, 0.070595, 0.070707", \
            "0.069407, 0.069824, 0.069994, 0.070206, 0.070315", \
            "0.068116, 0.068526, 0.068693, 0.068891, 0.068995", \
            "0.068209, 0.068606, 0.068752, 0.06891, 0.068996", \
            "0.070453, 0.070844, 0.070972, 0.071105, 0.071176" \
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
      capacitance : 0.0060027;
      rise_capacitance : 0.0060603;
      fall_capacitance : 0.0059451;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0062611;
      rise_capacitance : 0.0063005;
      fall_capacitance : 0.0062217;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0032837;
      rise_capacitance : 0.0032837;
      fall_capacitance : 0.0032837;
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
            "0.11067, 0.21357, 0.38774, 0.86902, 1.3697", \
            "0.14266, 0.24485, 0.41865, 0.8996, 1.4002", \
            "0.22182, 0.32618, 0.50018, 0.9813, 1.4819", \
            "0.39048, 0.51101, 0.68582, 1.1679, 1.6686", \
            "0.51706, 0.66027, 0.83648, 1.3185, 1.8196" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028732, 0.15728, 0.40377, 1.0914, 1.8078", \
            "0.028213, 0.15665, 0.40312, 1.0913, 1.8077", \
            "0.032548, 0.15755, 0.40322, 1.0908, 1.8072", \
            "0.055803, 0.16678, 0.40706, 1.0929, 1.8085", \
            "0.078072, 0.18263, 0.41219, 1.0957, 1.8108" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14552, 0.23597, 0.36817, 0.7266, 1.0961", \
            "0.1728, 0.26319, 0.39543, 0.75432, 1.1245", \
            "0.24607, 0.3386, 0.47114, 0.8308, 1.2026", \
            "0.41012, 0.52132, 0.65743, 1.019, 1.3926", \
            "0.53471, 0.66707, 0.80838, 1.1701, 1.5444" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032481, 0.12089, 0.2892, 0.76778, 1.2674", \
            "0.032474, 0.12087, 0.28912, 0.76761, 1.2672", \
            "0.036008, 0.1221, 0.28939, 0.76765, 1.2672", \
            "0.057564, 0.13752, 0.29712, 0.77146, 1.2696", \
            "0.079081, 0.1574, 0.30727, 0.77539, 1.2736" \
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
            "0.11073, 0.21378, 0.38801, 0.86932, 1.37", \
            "0.14008, 0.2428, 0.41709, 0.89837, 1.399", \
            "0.22235, 0.32707, 0.50144, 0.983, 1.4838", \
            "0.38786, 0.50889, 0.68348, 1.1665, 1.6672", \
            "0.50566, 0.65046, 0.82529, 1.3075, 1.8093" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028757, 0.15735, 0.40387, 1.0915, 1.8079", \
            "0.028765, 0.15727, 0.40374, 1.0914, 1.8078", \
            "0.034319, 0.1584, 0.40379, 1.0913, 1.8077", \
            "0.061766, 0.16742, 0.40816, 1.0941, 1.8092", \
            "0.086169, 0.18435, 0.41282, 1.0974, 1.8125" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14584, 0.23635, 0.3685, 0.72685, 1.0963", \
            "0.17117, 0.26143, 0.39351, 0.75214, 1.1222", \
            "0.25528, 0.34745, 0.47976, 0.83914, 1.2108", \
            "0.43408, 0.54572, 0.68087, 1.0435, 1.4169", \
            "0.56417, 0.69813, 0.83689, 1.1982, 1.573" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032521, 0.12097, 0.28935, 0.76797, 1.2676", \
            "0.032479, 0.12088, 0.28914, 0.76769, 1.2673", \
            "0.036872, 0.12201, 0.28931, 0.76759, 1.2672", \
            "0.064268, 0.13828, 0.29775, 0.77295, 1.2704", \
            "0.088465, 0.15971, 0.30674, 0.77674, 1.276" \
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
            "0.098016, 0.20116, 0.37451, 0.85496, 1.3553", \
            "0.12852, 0.23118, 0.40475, 0.88533, 1.3858", \
            "0.20733, 0.31184, 0.48557, 0.96672, 1.4673", \
            "0.35845, 0.48455, 0.65867, 1.1401, 1.6402", \
            "0.46307, 0.61933, 0.79698, 1.2774, 1.7781" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.028175, 0.15693, 0.40264, 1.0903, 1.8072", \
            "0.028225, 0.15699, 0.40266, 1.0908, 1.8072", \
            "0.034893, 0.15896, 0.40312, 1.0908, 1.8072", \
            "0.063969, 0.17474, 0.40755, 1.0925, 1.8078", \
            "0.090437, 0.20259, 0.41604, 1.0953, 1.8103" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12785, 0.21784, 0.34974, 0.70729, 1.0763", \
            "0.15505, 0.24491, 0.37695, 0.73496, 1.1047", \
            "0.23698, 0.32942, 0.46125, 0.82006, 1.1915", \
            "0.40225, 0.51514, 0.65093, 1.0122, 1.3854", \
            "0.5225, 0.65991, 0.80538, 1.1662, 1.5401" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.031896, 0.12033, 0.28887, 0.76598, 1.2655", \
            "0.031924, 0.12038, 0.28889, 0.76599, 1.2655", \
            "0.037316, 0.12203, 0.28853, 0.76678, 1.2664", \
            "0.06607, 0.13903, 0.30091, 0.77082, 1.2683", \
            "0.092057, 0.16298, 0.31643, 0.7752, 1.2729" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0077767, 0.0081454, 0.0082571, 0.0083393, 0.0083773", \
            "0.0071588, 0.0075024, 0.0075997, 0.0081034, 0.0081393", \
            "0.0070263, 0.0072971, 0.0074269, 0.0075109, 0.0075383", \
            "0.0081294, 0.0082029, 0.0083258, 0.008467, 0.0085301", \
            "0.0098123, 0.0097261, 0.0098046, 0.0099307, 0.0099976" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0074038, 0.0077576, 0.0078702, 0.0080135, 0.0081308", \
            "0.0071688, 0.0075043, 0.0076186, 0.0077875, 0.0079658", \
            "0.0070704, 0.0073336, 0.0074677, 0.0076462, 0.0079105", \
            "0.0078211, 0.0078713, 0.0079919, 0.0081126, 0.0082401", \
            "0.0095271, 0.0093894, 0.0094697, 0.0095788, 0.0096343" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.007861, 0.0082454, 0.0083589, 0.0084371, 0.0084735", \
            "0.007517, 0.0078578, 0.00799, 0.0080772, 0.0081133", \
            "0.0073759, 0.0076107, 0.0077609, 0.0078861, 0.0079349", \
            "0.0085475, 0.0085798, 0.0086935, 0.0088322, 0.0088957", \
            "0.010637, 0.01049, 0.010555, 0.010674, 0.010739" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0076633, 0.0080258, 0.0081328, 0.0082656, 0.0083775", \
            "0.0072676, 0.0076012, 0.0077146, 0.0078753, 0.0080474", \
            "0.0071851, 0.0074195, 0.0075571, 0.0077366, 0.0079965", \
            "0.008343, 0.0083361, 0.0084512, 0.0085775, 0.0087071", \
            "0.010327, 0.010107, 0.010174, 0.010285, 0.010344" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0063101, 0.0063699, 0.006427, 0.0064422, 0.006815", \
            "0.0061339, 0.0061138, 0.006207, 0.0066215, 0.0066405", \
            "0.0061292, 0.00605, 0.0064879, 0.0065906, 0.0066253", \
            "0.0073741, 0.0071753, 0.0072699, 0.0073763, 0.0074177", \
            "0.0095105, 0.0091936, 0.0092326, 0.0093225, 0.0093679" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.006409, 0.00675, 0.0064683, 0.0065398, 0.0066049", \
            "0.0061963, 0.0065117, 0.0062349, 0.006347, 0.0064775", \
            "0.0062296, 0.0064537, 0.0065793, 0.0067372, 0.0069745", \
            "0.0074606, 0.0074459, 0.0073247, 0.0074203, 0.0075292", \
            "0.0095287, 0.0092982, 0.0092083, 0.0092866, 0.0093276" \
          );
        }
      }
    }
  }
}
