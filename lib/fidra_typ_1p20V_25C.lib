library (fidra_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fidra_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fidra_typ_1p20V_25C;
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
    cell_leakage_power : 164.65;
    leakage_power () {
      value : 191.42;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 188.39;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 94.546;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 177.94;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 185.7;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 149.89;
      when : "A&!B&Y";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044048;
      rise_capacitance : 0.0044129;
      fall_capacitance : 0.0043968;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0043106;
      rise_capacitance : 0.0043077;
      fall_capacitance : 0.0043135;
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
            "0.065742, 0.13466, 0.24517, 0.55169, 0.87085", \
            "0.094149, 0.16285, 0.27345, 0.58001, 0.89918", \
            "0.15034, 0.22332, 0.33398, 0.6407, 0.96003", \
            "0.2337, 0.32666, 0.43629, 0.74262, 1.0619", \
            "0.25992, 0.36919, 0.47784, 0.78331, 1.1023" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018813, 0.10164, 0.25888, 0.70366, 1.1671", \
            "0.019121, 0.10162, 0.25889, 0.70365, 1.1671", \
            "0.025903, 0.10317, 0.25908, 0.70367, 1.1671", \
            "0.048446, 0.11195, 0.26007, 0.70419, 1.1675", \
            "0.068059, 0.12135, 0.26101, 0.70458, 1.1678" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.087686, 0.15009, 0.22838, 0.44295, 0.66634", \
            "0.11316, 0.17542, 0.25378, 0.46841, 0.6918", \
            "0.16692, 0.23385, 0.31255, 0.52721, 0.7507", \
            "0.24919, 0.33515, 0.41458, 0.62899, 0.85246", \
            "0.27949, 0.37919, 0.45926, 0.67301, 0.89616" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02213, 0.075318, 0.17188, 0.4608, 0.76285", \
            "0.022177, 0.07531, 0.1719, 0.46077, 0.76279", \
            "0.028264, 0.077708, 0.17242, 0.4608, 0.76285", \
            "0.050079, 0.089361, 0.17551, 0.46202, 0.76382", \
            "0.069117, 0.099384, 0.17823, 0.46243, 0.76432" \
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
            "0.067958, 0.13698, 0.24747, 0.55389, 0.873", \
            "0.098387, 0.167, 0.27761, 0.58407, 0.90318", \
            "0.15726, 0.23044, 0.34115, 0.64779, 0.9671", \
            "0.23661, 0.33065, 0.43971, 0.74611, 1.0657", \
            "0.25721, 0.36625, 0.4739, 0.77921, 1.0983" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018855, 0.10166, 0.25892, 0.7037, 1.1671", \
            "0.019039, 0.10161, 0.25887, 0.70363, 1.1671", \
            "0.027895, 0.10353, 0.25929, 0.70363, 1.1671", \
            "0.053048, 0.11231, 0.26023, 0.70489, 1.1681", \
            "0.074385, 0.12099, 0.26088, 0.70486, 1.1684" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.091484, 0.15399, 0.23225, 0.44674, 0.67009", \
            "0.11836, 0.18055, 0.25883, 0.4733, 0.6966", \
            "0.18136, 0.24877, 0.3275, 0.54197, 0.76542", \
            "0.27253, 0.36076, 0.43914, 0.65372, 0.87765", \
            "0.3082, 0.40918, 0.48736, 0.70088, 0.9242" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.022156, 0.075341, 0.17196, 0.46089, 0.76294", \
            "0.022126, 0.075288, 0.17191, 0.46079, 0.76282", \
            "0.03057, 0.07827, 0.17269, 0.46078, 0.76284", \
            "0.056987, 0.090235, 0.17544, 0.46308, 0.76523", \
            "0.078267, 0.099751, 0.17747, 0.46305, 0.76509" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0114, 0.011817, 0.011927, 0.011989, 0.012013", \
            "0.011173, 0.011531, 0.01167, 0.01175, 0.011775", \
            "0.011043, 0.011238, 0.011396, 0.011521, 0.011567", \
            "0.012446, 0.012186, 0.012249, 0.01237, 0.012431", \
            "0.014938, 0.014189, 0.014123, 0.014176, 0.014225" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011668, 0.012045, 0.01215, 0.012211, 0.012234", \
            "0.011495, 0.011839, 0.011959, 0.012025, 0.012048", \
            "0.011411, 0.011591, 0.011734, 0.011833, 0.011871", \
            "0.013076, 0.012711, 0.012778, 0.01288, 0.012922", \
            "0.015844, 0.014957, 0.014903, 0.014954, 0.014991" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012298, 0.012745, 0.01285, 0.012891, 0.012904", \
            "0.011901, 0.012256, 0.01241, 0.012486, 0.012503", \
            "0.011651, 0.011801, 0.011957, 0.012088, 0.012134", \
            "0.013438, 0.013074, 0.013115, 0.013229, 0.01329", \
            "0.016365, 0.015444, 0.015342, 0.015377, 0.015424" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011908, 0.012312, 0.012407, 0.012451, 0.012465", \
            "0.011476, 0.011822, 0.011945, 0.012001, 0.012017", \
            "0.011361, 0.011476, 0.011619, 0.011719, 0.011755", \
            "0.013597, 0.013057, 0.013096, 0.013191, 0.013235", \
            "0.016851, 0.01572, 0.015616, 0.015646, 0.015681" \
          );
        }
      }
    }
  }
  cell (fidra_dly_1) {
    area : 21.773;
    cell_leakage_power : 307.49;
    leakage_power () {
      value : 321.51;
      when : "!A";
    }
    leakage_power () {
      value : 293.47;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0017371;
      rise_capacitance : 0.0017371;
      fall_capacitance : 0.0017372;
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
            "0.36239, 0.44205, 0.55923, 0.87708, 1.2074", \
            "0.39605, 0.47571, 0.59291, 0.91074, 1.2411", \
            "0.48244, 0.5621, 0.67931, 0.99727, 1.3279", \
            "0.67701, 0.7568, 0.87404, 1.1921, 1.5226", \
            "0.8352, 0.91523, 1.0326, 1.3506, 1.6811" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.030481, 0.11459, 0.27552, 0.73377, 1.2131", \
            "0.030491, 0.1146, 0.27553, 0.73372, 1.213", \
            "0.030498, 0.11462, 0.27555, 0.73366, 1.2129", \
            "0.030709, 0.11468, 0.27551, 0.73376, 1.2129", \
            "0.031061, 0.11492, 0.27564, 0.73368, 1.2129" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.35836, 0.43517, 0.5341, 0.78887, 1.0518", \
            "0.39141, 0.46822, 0.56716, 0.82193, 1.0849", \
            "0.48093, 0.55776, 0.65674, 0.91167, 1.175", \
            "0.68127, 0.75822, 0.85724, 1.1122, 1.3755", \
            "0.83165, 0.9089, 1.0081, 1.263, 1.5263" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032144, 0.099332, 0.2157, 0.55105, 0.90593", \
            "0.032152, 0.099348, 0.21568, 0.55099, 0.9059", \
            "0.032168, 0.099369, 0.21573, 0.5511, 0.90578", \
            "0.032351, 0.099496, 0.21575, 0.55111, 0.90598", \
            "0.032687, 0.099806, 0.21592, 0.55105, 0.90574" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018334, 0.018585, 0.01875, 0.018821, 0.018824", \
            "0.018124, 0.018375, 0.01854, 0.018611, 0.018614", \
            "0.01796, 0.01821, 0.018374, 0.018447, 0.018453", \
            "0.018721, 0.018962, 0.019123, 0.019201, 0.019211", \
            "0.02035, 0.020578, 0.020734, 0.020817, 0.02083" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01891, 0.01919, 0.019319, 0.019369, 0.019398", \
            "0.018701, 0.018982, 0.019111, 0.019159, 0.01919", \
            "0.018447, 0.018727, 0.018856, 0.018899, 0.01893", \
            "0.019134, 0.019401, 0.019532, 0.019575, 0.019585", \
            "0.020744, 0.020994, 0.021126, 0.021174, 0.021185" \
          );
        }
      }
    }
  }
  cell (fidra_dtmr_1) {
    area : 200.79;
    cell_leakage_power : 1696.5;
    leakage_power () {
      value : 1667;
      when : "!D&CLK&!Q";
    }
    leakage_power () {
      value : 1675;
      when : "D&CLK&!Q";
    }
    leakage_power () {
      value : 1769.9;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 1584.6;
      when : "D&CLK&Q";
    }
    leakage_power () {
      value : 1792.9;
      when : "!D&CLK&Q";
    }
    leakage_power () {
      value : 1786;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 1679.7;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 1616.7;
      when : "D&!CLK&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.011296;
      rise_capacitance : 0.011296;
      fall_capacitance : 0.011296;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.71769, 0.84038, 1.1933", \
            "0.60125, 0.72394, 1.0768", \
            "0.28585, 0.40854, 0.76144" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.76144, 0.88413, 1.237", \
            "0.6825, 0.80519, 1.1581", \
            "0.48585, 0.60854, 0.96769" \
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
            "0.070735, -0.0046725, -0.15143", \
            "0.19285, 0.10806, -0.04026", \
            "0.53554, 0.41638, 0.23211" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00511, -0.045298, -0.09206", \
            "0.086598, 0.008065, -0.010572", \
            "0.27616, 0.16013, 0.10086" \
          );
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.062497, 0.062107, 0.06175, 0.06324, 0.06649");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.059639, 0.059239, 0.058724, 0.060056, 0.063272");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0080781;
      rise_capacitance : 0.0080779;
      fall_capacitance : 0.0080783;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.14626, 0.29919, 0.73741");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.15587, 0.30603, 0.67437");
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.046239, 0.045304, 0.04432, 0.047545, 0.054474");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.059626, 0.058972, 0.058196, 0.06243, 0.070325");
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
            "0.29728, 0.36019, 0.47057, 0.77655, 1.0954", \
            "0.33226, 0.39537, 0.50707, 0.81292, 1.1317", \
            "0.42241, 0.48572, 0.59744, 0.90324, 1.2221", \
            "0.62893, 0.69217, 0.80293, 1.1089, 1.4277", \
            "0.7898, 0.85314, 0.96392, 1.2699, 1.5888" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.016316, 0.10013, 0.25958, 0.70441, 1.1679", \
            "0.01706, 0.1003, 0.25979, 0.70421, 1.1677", \
            "0.017085, 0.10035, 0.25968, 0.70422, 1.1678", \
            "0.017075, 0.10031, 0.25982, 0.70447, 1.1679", \
            "0.016087, 0.10034, 0.25983, 0.70432, 1.1678" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.24744, 0.29487, 0.3727, 0.58765, 0.81122", \
            "0.28277, 0.33053, 0.40866, 0.62358, 0.8471", \
            "0.37343, 0.42129, 0.49952, 0.71442, 0.93795", \
            "0.57041, 0.61823, 0.69633, 0.91121, 1.1347", \
            "0.72319, 0.7711, 0.84952, 1.0643, 1.2878" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014327, 0.067812, 0.17103, 0.46091, 0.76296", \
            "0.015435, 0.068313, 0.17146, 0.46101, 0.76286", \
            "0.015548, 0.067855, 0.17147, 0.46096, 0.76285", \
            "0.015577, 0.06808, 0.17144, 0.4609, 0.76305", \
            "0.014854, 0.0682, 0.17125, 0.46101, 0.76287" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.088057, 0.088562, 0.088663, 0.088619, 0.088586", \
            "0.087088, 0.087597, 0.087731, 0.087677, 0.087643", \
            "0.086591, 0.087104, 0.087223, 0.087163, 0.087127", \
            "0.091208, 0.09169, 0.091793, 0.091748, 0.091711", \
            "0.099229, 0.099703, 0.099795, 0.09975, 0.099709" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.086571, 0.087101, 0.087316, 0.087547, 0.087658", \
            "0.085488, 0.086055, 0.086303, 0.086528, 0.086637", \
            "0.084171, 0.084701, 0.084892, 0.085105, 0.085209", \
            "0.087323, 0.087837, 0.088026, 0.0882, 0.088288", \
            "0.094739, 0.095242, 0.09542, 0.095569, 0.095645" \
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
    cell_leakage_power : 169.71;
    leakage_power () {
      value : 193.91;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 207.06;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 191.48;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 185.96;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 79.374;
      when : "A&B&C";
    }
    leakage_power () {
      value : 163.42;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 188.65;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 147.86;
      when : "A&B&!C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0062562;
      rise_capacitance : 0.006314;
      fall_capacitance : 0.0061984;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0065199;
      rise_capacitance : 0.0065583;
      fall_capacitance : 0.0064815;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0033215;
      rise_capacitance : 0.0033215;
      fall_capacitance : 0.0033216;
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
            "0.070003, 0.13575, 0.24678, 0.55365, 0.87294", \
            "0.09898, 0.16425, 0.27516, 0.58186, 0.90106", \
            "0.15665, 0.22558, 0.33693, 0.64385, 0.9632", \
            "0.26537, 0.3496, 0.46137, 0.76878, 1.0885", \
            "0.34545, 0.44759, 0.56233, 0.87087, 1.1907" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018151, 0.10116, 0.26052, 0.70529, 1.1687", \
            "0.017992, 0.10084, 0.26023, 0.70503, 1.1684", \
            "0.024013, 0.10274, 0.26086, 0.70511, 1.1685", \
            "0.042485, 0.1122, 0.26408, 0.70724, 1.17", \
            "0.058002, 0.12804, 0.27098, 0.7104, 1.1723" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.093633, 0.14958, 0.22921, 0.44477, 0.66845", \
            "0.1178, 0.17368, 0.25337, 0.46898, 0.69268", \
            "0.17287, 0.23305, 0.31401, 0.52984, 0.75369", \
            "0.28363, 0.35942, 0.44372, 0.66064, 0.88508", \
            "0.36801, 0.45947, 0.5501, 0.76983, 0.99468" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.020284, 0.074004, 0.1752, 0.46409, 0.76603", \
            "0.020373, 0.074058, 0.17519, 0.46404, 0.76597", \
            "0.025538, 0.077535, 0.17692, 0.46434, 0.76615", \
            "0.042407, 0.091323, 0.18407, 0.46818, 0.76932", \
            "0.057479, 0.10866, 0.19582, 0.4737, 0.77299" \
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
            "0.069922, 0.13577, 0.24684, 0.55373, 0.87303", \
            "0.099351, 0.16485, 0.27602, 0.58293, 0.90222", \
            "0.16101, 0.22963, 0.34138, 0.64853, 0.96799", \
            "0.27146, 0.35549, 0.4666, 0.7743, 1.0945", \
            "0.35021, 0.45281, 0.56598, 0.87416, 1.1941" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018168, 0.1012, 0.26058, 0.70535, 1.1688", \
            "0.018348, 0.10118, 0.26051, 0.70525, 1.1687", \
            "0.025838, 0.10341, 0.26148, 0.70535, 1.1687", \
            "0.046194, 0.11238, 0.26433, 0.70825, 1.1708", \
            "0.063534, 0.1293, 0.27084, 0.71102, 1.1733" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.093728, 0.14971, 0.22931, 0.44484, 0.6685", \
            "0.11954, 0.17532, 0.25494, 0.4704, 0.69403", \
            "0.18612, 0.2462, 0.32718, 0.54281, 0.76657", \
            "0.30927, 0.38572, 0.46866, 0.68552, 0.91051", \
            "0.40342, 0.49643, 0.58487, 0.80294, 1.0277" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.020306, 0.07404, 0.17528, 0.46421, 0.76616", \
            "0.020348, 0.074058, 0.17521, 0.46406, 0.76598", \
            "0.027178, 0.078033, 0.1771, 0.46426, 0.76604", \
            "0.047547, 0.092318, 0.18377, 0.46923, 0.77068", \
            "0.064837, 0.1116, 0.19494, 0.47325, 0.7735" \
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
            "0.062121, 0.12796, 0.23859, 0.54508, 0.86419", \
            "0.092097, 0.15726, 0.26814, 0.57489, 0.89411", \
            "0.14935, 0.21807, 0.32934, 0.63605, 0.95544", \
            "0.2483, 0.33748, 0.44923, 0.75589, 1.0755", \
            "0.31381, 0.42675, 0.54485, 0.85275, 1.1721" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.017797, 0.10106, 0.26, 0.70481, 1.1682", \
            "0.018276, 0.10116, 0.26023, 0.70502, 1.1684", \
            "0.026388, 0.10428, 0.2609, 0.70505, 1.1684", \
            "0.048159, 0.12052, 0.26516, 0.70713, 1.1698", \
            "0.067815, 0.14673, 0.27718, 0.7109, 1.1722" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.082131, 0.13784, 0.21716, 0.4323, 0.65577", \
            "0.10933, 0.16491, 0.24434, 0.45956, 0.68304", \
            "0.17203, 0.23213, 0.31284, 0.52803, 0.75164", \
            "0.28584, 0.36377, 0.44772, 0.66426, 0.8887", \
            "0.37177, 0.46906, 0.56358, 0.78363, 1.0079" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.019938, 0.073722, 0.17475, 0.4636, 0.76556", \
            "0.020021, 0.073803, 0.17545, 0.46325, 0.76517", \
            "0.027668, 0.077805, 0.17664, 0.46369, 0.76564", \
            "0.049133, 0.093623, 0.18838, 0.46817, 0.76895", \
            "0.068774, 0.11646, 0.20713, 0.47488, 0.77245" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0095552, 0.010021, 0.010156, 0.010244, 0.010283", \
            "0.0087905, 0.0092023, 0.0093453, 0.0094193, 0.0094416", \
            "0.0087995, 0.0090588, 0.0092356, 0.0093645, 0.0094102", \
            "0.011924, 0.011807, 0.011914, 0.012078, 0.012159", \
            "0.016548, 0.01611, 0.016125, 0.016242, 0.016318" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0090796, 0.0095134, 0.0096453, 0.0097388, 0.0097838", \
            "0.0087708, 0.0091607, 0.009308, 0.0094086, 0.0094555", \
            "0.0089107, 0.0091482, 0.0093186, 0.0094459, 0.0095036", \
            "0.011754, 0.011601, 0.011718, 0.011857, 0.011915", \
            "0.016427, 0.015912, 0.015949, 0.016063, 0.016123" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0096564, 0.010143, 0.010282, 0.010364, 0.0104", \
            "0.0091512, 0.009534, 0.0097148, 0.0098306, 0.0098719", \
            "0.0093853, 0.0095774, 0.0097589, 0.0099254, 0.0099915", \
            "0.012715, 0.012523, 0.012613, 0.012769, 0.012849", \
            "0.017934, 0.01737, 0.017354, 0.017454, 0.017526" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0093825, 0.0098295, 0.0099563, 0.010039, 0.010078", \
            "0.0088714, 0.0092499, 0.0093997, 0.0094959, 0.0095382", \
            "0.0092414, 0.0094242, 0.0095958, 0.0097307, 0.0097889", \
            "0.012629, 0.012358, 0.01246, 0.012602, 0.012665", \
            "0.017764, 0.017065, 0.017068, 0.017173, 0.017235" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0077603, 0.0079081, 0.0079914, 0.0080173, 0.0080221", \
            "0.0075297, 0.0075625, 0.0080556, 0.0081505, 0.0081793", \
            "0.0079259, 0.0078537, 0.0080118, 0.0084242, 0.0084784", \
            "0.01135, 0.011057, 0.011108, 0.011225, 0.011282", \
            "0.016727, 0.016173, 0.01608, 0.016123, 0.01617" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0078212, 0.0082481, 0.0083537, 0.0084104, 0.0084323", \
            "0.0075872, 0.0079525, 0.0076872, 0.0077539, 0.0077783", \
            "0.0080863, 0.0082612, 0.0084226, 0.0085421, 0.0085901", \
            "0.011586, 0.011301, 0.011235, 0.01134, 0.011384", \
            "0.016953, 0.016212, 0.016157, 0.016213, 0.016252" \
          );
        }
      }
    }
  }
}
