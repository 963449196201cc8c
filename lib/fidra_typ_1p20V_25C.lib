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
      capacitance : 0.0047068;
      rise_capacitance : 0.0047062;
      fall_capacitance : 0.0047074;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0044069;
      rise_capacitance : 0.0044062;
      fall_capacitance : 0.0044077;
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
            "0.065758, 0.13468, 0.2452, 0.55171, 0.87087", \
            "0.09417, 0.16286, 0.27347, 0.58003, 0.8992", \
            "0.15036, 0.22335, 0.33402, 0.64074, 0.96008", \
            "0.23372, 0.32674, 0.43639, 0.74273, 1.062", \
            "0.25994, 0.36937, 0.47804, 0.78351, 1.1025" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018806, 0.10166, 0.25889, 0.70366, 1.1671", \
            "0.019112, 0.10164, 0.25889, 0.70365, 1.1671", \
            "0.025893, 0.10321, 0.25909, 0.70367, 1.1671", \
            "0.048411, 0.11205, 0.2601, 0.70423, 1.1675", \
            "0.068004, 0.12156, 0.26105, 0.70459, 1.1678" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.088949, 0.15138, 0.22969, 0.44425, 0.66764", \
            "0.11428, 0.17657, 0.25494, 0.46956, 0.69296", \
            "0.16802, 0.23489, 0.3136, 0.52826, 0.75173", \
            "0.25075, 0.33662, 0.41606, 0.63048, 0.85396", \
            "0.28137, 0.38109, 0.46119, 0.67494, 0.89808" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.022144, 0.075374, 0.1719, 0.4608, 0.76285", \
            "0.022159, 0.075371, 0.1719, 0.46076, 0.7628", \
            "0.028189, 0.077717, 0.17241, 0.46078, 0.76286", \
            "0.049857, 0.089404, 0.17549, 0.46201, 0.76382", \
            "0.068774, 0.09955, 0.17827, 0.46246, 0.76429" \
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
            "0.067965, 0.13699, 0.24748, 0.5539, 0.87301", \
            "0.098395, 0.16701, 0.27762, 0.58409, 0.9032", \
            "0.15727, 0.23045, 0.34117, 0.6478, 0.96711", \
            "0.2366, 0.33072, 0.43978, 0.74619, 1.0657", \
            "0.2572, 0.36645, 0.47409, 0.7794, 1.0985" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018848, 0.10168, 0.25892, 0.7037, 1.1671", \
            "0.019032, 0.10163, 0.25888, 0.70363, 1.1671", \
            "0.02788, 0.10356, 0.2593, 0.70363, 1.1671", \
            "0.052997, 0.11243, 0.26018, 0.70488, 1.1681", \
            "0.074318, 0.12123, 0.2609, 0.70486, 1.1684" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.091608, 0.15413, 0.2324, 0.44689, 0.67024", \
            "0.11849, 0.1807, 0.259, 0.47346, 0.69677", \
            "0.18173, 0.24912, 0.32786, 0.54233, 0.76577", \
            "0.27338, 0.36165, 0.44004, 0.65463, 0.87855", \
            "0.30933, 0.41047, 0.48868, 0.70219, 0.92551" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.022169, 0.0754, 0.17197, 0.46089, 0.76294", \
            "0.022138, 0.075343, 0.17192, 0.46079, 0.76282", \
            "0.030495, 0.07834, 0.1727, 0.46078, 0.76284", \
            "0.056775, 0.090369, 0.17546, 0.46308, 0.76522", \
            "0.077909, 0.099986, 0.17754, 0.46304, 0.76511" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011535, 0.011951, 0.012061, 0.012124, 0.012147", \
            "0.0113, 0.011658, 0.011797, 0.011877, 0.011902", \
            "0.011161, 0.011357, 0.011515, 0.011639, 0.011686", \
            "0.012558, 0.012299, 0.012361, 0.012483, 0.012543", \
            "0.015047, 0.0143, 0.014234, 0.014287, 0.014336" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011778, 0.012156, 0.012261, 0.012321, 0.012344", \
            "0.01158, 0.011925, 0.012044, 0.012111, 0.012133", \
            "0.011444, 0.011623, 0.011767, 0.011866, 0.011904", \
            "0.013074, 0.012712, 0.012779, 0.012881, 0.012923", \
            "0.015834, 0.014953, 0.0149, 0.014952, 0.014989" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012294, 0.012741, 0.012846, 0.012887, 0.0129", \
            "0.011895, 0.01225, 0.012404, 0.01248, 0.012496", \
            "0.011642, 0.011793, 0.011949, 0.012079, 0.012125", \
            "0.013426, 0.013063, 0.013104, 0.013218, 0.013279", \
            "0.016353, 0.015433, 0.01533, 0.015366, 0.015413" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011962, 0.012363, 0.01246, 0.012504, 0.012519", \
            "0.011533, 0.011878, 0.012001, 0.012057, 0.012073", \
            "0.011427, 0.01154, 0.011683, 0.011783, 0.011819", \
            "0.013661, 0.013124, 0.013163, 0.013258, 0.013303", \
            "0.016918, 0.015792, 0.015688, 0.015719, 0.015754" \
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
      capacitance : 0.0019551;
      rise_capacitance : 0.0019551;
      fall_capacitance : 0.0019552;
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
            "0.36431, 0.44397, 0.56116, 0.87901, 1.2093", \
            "0.39787, 0.47754, 0.59473, 0.91257, 1.2429", \
            "0.48477, 0.56444, 0.68165, 0.99962, 1.3302", \
            "0.68092, 0.76071, 0.87797, 1.196, 1.5265", \
            "0.84024, 0.92029, 1.0376, 1.3557, 1.6861" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.030488, 0.11459, 0.27553, 0.73377, 1.2131", \
            "0.030515, 0.11462, 0.27555, 0.73374, 1.213", \
            "0.030507, 0.11461, 0.27555, 0.73364, 1.2129", \
            "0.030708, 0.11468, 0.27552, 0.73379, 1.213", \
            "0.031045, 0.11493, 0.27564, 0.73371, 1.2129" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3607, 0.43752, 0.53645, 0.79122, 1.0542", \
            "0.3936, 0.47042, 0.56935, 0.82411, 1.0871", \
            "0.48349, 0.56033, 0.65929, 0.91423, 1.1775", \
            "0.68531, 0.76228, 0.86129, 1.1162, 1.3795", \
            "0.83671, 0.91397, 1.0131, 1.2681, 1.5314" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.032143, 0.099333, 0.2157, 0.55105, 0.90593", \
            "0.032159, 0.099364, 0.21572, 0.55099, 0.90589", \
            "0.032166, 0.09936, 0.21574, 0.55106, 0.90589", \
            "0.03236, 0.099511, 0.21575, 0.55109, 0.906", \
            "0.032721, 0.099827, 0.21594, 0.55109, 0.90579" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018457, 0.018708, 0.018873, 0.018943, 0.018947", \
            "0.018224, 0.018474, 0.01864, 0.01871, 0.018714", \
            "0.018039, 0.018289, 0.018453, 0.018526, 0.018532", \
            "0.018785, 0.019026, 0.019187, 0.019265, 0.019275", \
            "0.020408, 0.020635, 0.020791, 0.020874, 0.020887" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.019068, 0.019348, 0.019477, 0.019528, 0.019556", \
            "0.018837, 0.019117, 0.019246, 0.019295, 0.019325", \
            "0.018564, 0.018843, 0.018972, 0.019015, 0.019047", \
            "0.019236, 0.019503, 0.019633, 0.019676, 0.019686", \
            "0.02084, 0.02109, 0.02122, 0.02127, 0.02128" \
          );
        }
      }
    }
  }
  cell (fidra_dtmr_1) {
    area : 203.21;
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
      capacitance : 0.011808;
      rise_capacitance : 0.011808;
      fall_capacitance : 0.011808;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.72287, 0.84556, 1.1985", \
            "0.60643, 0.72912, 1.082", \
            "0.29103, 0.41372, 0.76662" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.76662, 0.88931, 1.2422", \
            "0.68768, 0.81037, 1.1695", \
            "0.49728, 0.61997, 0.97287" \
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
          values ("0.06306, 0.062643, 0.062221, 0.063694, 0.066903");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.060206, 0.059755, 0.059195, 0.060524, 0.063696");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0083012;
      rise_capacitance : 0.0083011;
      fall_capacitance : 0.0083014;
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
          values ("0.046059, 0.045129, 0.044163, 0.047404, 0.05434");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.059529, 0.058874, 0.058111, 0.062355, 0.070255");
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
            "0.29735, 0.36026, 0.47064, 0.77662, 1.0955", \
            "0.33232, 0.39545, 0.50714, 0.81299, 1.1318", \
            "0.4225, 0.48583, 0.59755, 0.90335, 1.2222", \
            "0.62897, 0.69222, 0.80298, 1.1089, 1.4277", \
            "0.78977, 0.85312, 0.9639, 1.2699, 1.5888" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.016343, 0.10015, 0.2596, 0.70443, 1.1679", \
            "0.017089, 0.10032, 0.25981, 0.70423, 1.1678", \
            "0.01711, 0.10038, 0.2597, 0.70423, 1.1678", \
            "0.017094, 0.10033, 0.25983, 0.70449, 1.1679", \
            "0.016111, 0.10036, 0.25985, 0.70433, 1.1678" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2478, 0.29523, 0.37306, 0.58802, 0.81158", \
            "0.2831, 0.33089, 0.40902, 0.62395, 0.84747", \
            "0.37376, 0.42165, 0.49988, 0.71478, 0.9383", \
            "0.57077, 0.61863, 0.69674, 0.91163, 1.1352", \
            "0.72363, 0.77154, 0.84994, 1.0647, 1.2882" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014441, 0.067833, 0.17105, 0.46092, 0.76298", \
            "0.015518, 0.068327, 0.17146, 0.46103, 0.76286", \
            "0.015559, 0.067819, 0.17148, 0.46098, 0.76286", \
            "0.015618, 0.068052, 0.17144, 0.46092, 0.76306", \
            "0.014769, 0.068258, 0.17129, 0.46102, 0.76287" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.087921, 0.088426, 0.088528, 0.088482, 0.088449", \
            "0.086958, 0.087468, 0.087603, 0.087548, 0.087514", \
            "0.086479, 0.086992, 0.08711, 0.087049, 0.087013", \
            "0.091105, 0.091587, 0.091691, 0.091644, 0.091606", \
            "0.099129, 0.099603, 0.099696, 0.09965, 0.099608" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.08651, 0.08704, 0.087257, 0.087488, 0.0876", \
            "0.085433, 0.086, 0.086252, 0.086477, 0.086587", \
            "0.084135, 0.084666, 0.08486, 0.085073, 0.085178", \
            "0.087303, 0.087818, 0.088011, 0.088186, 0.088274", \
            "0.094729, 0.095233, 0.095409, 0.09556, 0.095636" \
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
      capacitance : 0.0062566;
      rise_capacitance : 0.0063144;
      fall_capacitance : 0.0061988;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0065212;
      rise_capacitance : 0.0065596;
      fall_capacitance : 0.0064827;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0034134;
      rise_capacitance : 0.0034133;
      fall_capacitance : 0.0034135;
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
            "0.070067, 0.13582, 0.24685, 0.55372, 0.87301", \
            "0.099047, 0.16432, 0.27523, 0.58194, 0.90114", \
            "0.15675, 0.22569, 0.33705, 0.64396, 0.96331", \
            "0.26555, 0.3498, 0.46158, 0.76899, 1.0887", \
            "0.3457, 0.44786, 0.56261, 0.87115, 1.1909" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018165, 0.10117, 0.26053, 0.7053, 1.1687", \
            "0.018006, 0.10085, 0.26024, 0.70504, 1.1685", \
            "0.024027, 0.10275, 0.26087, 0.70512, 1.1685", \
            "0.042497, 0.11221, 0.26409, 0.70725, 1.17", \
            "0.058025, 0.12807, 0.27099, 0.71041, 1.1723" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.093726, 0.14969, 0.22933, 0.44489, 0.66857", \
            "0.11789, 0.17379, 0.25349, 0.4691, 0.6928", \
            "0.17299, 0.2332, 0.31415, 0.52999, 0.75383", \
            "0.28383, 0.35965, 0.44396, 0.66089, 0.88533", \
            "0.36828, 0.45977, 0.55042, 0.77015, 0.995" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02031, 0.074022, 0.17521, 0.46409, 0.76604", \
            "0.020397, 0.07408, 0.1752, 0.46405, 0.76597", \
            "0.025551, 0.077556, 0.17693, 0.46435, 0.76616", \
            "0.042425, 0.091356, 0.18409, 0.46818, 0.76933", \
            "0.057492, 0.10869, 0.19584, 0.47369, 0.77299" \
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
            "0.069983, 0.13583, 0.24691, 0.5538, 0.87309", \
            "0.099415, 0.16492, 0.27609, 0.58301, 0.90229", \
            "0.16112, 0.22974, 0.34149, 0.64864, 0.96811", \
            "0.27165, 0.35571, 0.46682, 0.77452, 1.0947", \
            "0.35046, 0.4531, 0.56628, 0.87446, 1.1944" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.018183, 0.10121, 0.26059, 0.70536, 1.1688", \
            "0.01837, 0.10119, 0.26051, 0.70526, 1.1687", \
            "0.025853, 0.10342, 0.26149, 0.70536, 1.1687", \
            "0.046213, 0.1124, 0.26433, 0.70826, 1.1708", \
            "0.06355, 0.12934, 0.27086, 0.71102, 1.1733" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.093816, 0.14982, 0.22943, 0.44495, 0.66861", \
            "0.11962, 0.17543, 0.25505, 0.47052, 0.69414", \
            "0.18625, 0.24634, 0.32733, 0.54296, 0.76673", \
            "0.30949, 0.38597, 0.46893, 0.68579, 0.91077", \
            "0.40371, 0.49675, 0.58522, 0.80329, 1.0281" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.020332, 0.07406, 0.17529, 0.46421, 0.76616", \
            "0.020375, 0.074074, 0.17522, 0.46406, 0.76598", \
            "0.027195, 0.078049, 0.17711, 0.46426, 0.76604", \
            "0.047563, 0.092344, 0.1838, 0.46924, 0.77068", \
            "0.064855, 0.11164, 0.19496, 0.47326, 0.7735" \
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
            "0.062342, 0.12818, 0.23881, 0.5453, 0.86441", \
            "0.092298, 0.15746, 0.26835, 0.5751, 0.89432", \
            "0.1496, 0.21833, 0.32961, 0.63634, 0.95573", \
            "0.24864, 0.33782, 0.44958, 0.75626, 1.0759", \
            "0.31421, 0.42715, 0.54527, 0.85318, 1.1725" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.017819, 0.10107, 0.26001, 0.70482, 1.1682", \
            "0.018276, 0.10117, 0.26024, 0.70503, 1.1684", \
            "0.02641, 0.10431, 0.26092, 0.70506, 1.1684", \
            "0.048178, 0.12054, 0.26518, 0.70717, 1.1698", \
            "0.067831, 0.14675, 0.27719, 0.71092, 1.1723" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.082446, 0.13818, 0.2175, 0.43265, 0.65611", \
            "0.1096, 0.1652, 0.24465, 0.45986, 0.68335", \
            "0.17234, 0.23248, 0.31322, 0.52841, 0.75202", \
            "0.28621, 0.36418, 0.44818, 0.66475, 0.88922", \
            "0.3722, 0.46953, 0.5641, 0.78417, 1.0085" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.019946, 0.073742, 0.17476, 0.46361, 0.76557", \
            "0.020053, 0.073815, 0.17547, 0.46326, 0.76518", \
            "0.027677, 0.077851, 0.17668, 0.4637, 0.76565", \
            "0.04914, 0.09367, 0.18842, 0.46824, 0.76903", \
            "0.068786, 0.11651, 0.20718, 0.47491, 0.7725" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0095518, 0.010018, 0.010153, 0.010241, 0.010279", \
            "0.0087876, 0.0091992, 0.0093423, 0.0094164, 0.0094388", \
            "0.0087964, 0.0090556, 0.0092324, 0.0093614, 0.0094071", \
            "0.01192, 0.011802, 0.01191, 0.012074, 0.012155", \
            "0.016543, 0.016105, 0.01612, 0.016237, 0.016313" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0091021, 0.0095357, 0.0096676, 0.0097612, 0.0098062", \
            "0.0087932, 0.009183, 0.0093303, 0.0094311, 0.0094779", \
            "0.0089329, 0.0091702, 0.0093407, 0.009468, 0.0095258", \
            "0.011775, 0.011622, 0.011739, 0.011878, 0.011936", \
            "0.016448, 0.015933, 0.01597, 0.016084, 0.016143" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0096543, 0.01014, 0.010279, 0.010361, 0.010398", \
            "0.0091494, 0.0095321, 0.0097129, 0.0098288, 0.0098701", \
            "0.0093831, 0.0095751, 0.0097566, 0.0099231, 0.0099892", \
            "0.012712, 0.01252, 0.01261, 0.012765, 0.012846", \
            "0.017931, 0.017366, 0.01735, 0.01745, 0.017522" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0094032, 0.00985, 0.0099769, 0.01006, 0.010098", \
            "0.0088922, 0.0092705, 0.0094203, 0.0095165, 0.0095589", \
            "0.0092618, 0.0094444, 0.009616, 0.0097509, 0.0098091", \
            "0.012649, 0.012378, 0.012479, 0.012622, 0.012685", \
            "0.017784, 0.017084, 0.017087, 0.017192, 0.017253" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.007749, 0.0078952, 0.0079783, 0.0080039, 0.0080085", \
            "0.0075111, 0.0075418, 0.0080375, 0.0081322, 0.008161", \
            "0.007903, 0.0078292, 0.0079873, 0.0084015, 0.0084557", \
            "0.011325, 0.01103, 0.011081, 0.011198, 0.011255", \
            "0.0167, 0.016145, 0.016052, 0.016095, 0.016142" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0078779, 0.0083053, 0.0084108, 0.0084673, 0.0084892", \
            "0.0076368, 0.0080023, 0.0077364, 0.007803, 0.0078274", \
            "0.008133, 0.0083078, 0.0084692, 0.0085888, 0.0086367", \
            "0.011631, 0.011346, 0.011279, 0.011385, 0.011429", \
            "0.016996, 0.016256, 0.0162, 0.016256, 0.016295" \
          );
        }
      }
    }
  }
}
