library (fidra_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fidra_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fidra_fast_1p32V_m40C;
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
    cell_leakage_power : 301.83;
    leakage_power () {
      value : 441.23;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 363.78;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 157.61;
      when : "A&B&Y";
    }
    leakage_power () {
      value : 276.69;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 362.13;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 209.55;
      when : "A&!B&Y";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0049004;
      rise_capacitance : 0.0048979;
      fall_capacitance : 0.0049029;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0045686;
      rise_capacitance : 0.0045645;
      fall_capacitance : 0.0045727;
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
            "0.046067, 0.09108, 0.16129, 0.35578, 0.55828", \
            "0.068618, 0.11394, 0.18422, 0.37879, 0.5813", \
            "0.10161, 0.15175, 0.22196, 0.41665, 0.61938", \
            "0.1265, 0.18993, 0.2591, 0.45297, 0.65531", \
            "0.10382, 0.17442, 0.24264, 0.43553, 0.63748" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01295, 0.065595, 0.16599, 0.45103, 0.74809", \
            "0.014257, 0.065657, 0.16601, 0.45103, 0.74808", \
            "0.020706, 0.06792, 0.16641, 0.45116, 0.74816", \
            "0.038006, 0.075825, 0.16728, 0.45151, 0.74846", \
            "0.052647, 0.082065, 0.16812, 0.45171, 0.74879" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.058011, 0.099139, 0.15155, 0.29507, 0.44448", \
            "0.078516, 0.11973, 0.1722, 0.31578, 0.46519", \
            "0.10991, 0.15637, 0.20918, 0.35293, 0.50256", \
            "0.13843, 0.19577, 0.24887, 0.39199, 0.54128", \
            "0.12314, 0.18555, 0.23859, 0.38106, 0.53011" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014557, 0.050908, 0.11778, 0.31637, 0.52397", \
            "0.015502, 0.05098, 0.1178, 0.31639, 0.52396", \
            "0.021786, 0.054165, 0.11875, 0.31671, 0.52415", \
            "0.038379, 0.062362, 0.12086, 0.31725, 0.52482", \
            "0.05197, 0.067878, 0.12247, 0.31755, 0.52495" \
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
            "0.047983, 0.093065, 0.16327, 0.3577, 0.56016", \
            "0.074388, 0.1196, 0.18989, 0.38441, 0.58688", \
            "0.11087, 0.16121, 0.23139, 0.42618, 0.62878", \
            "0.14123, 0.20424, 0.27282, 0.46659, 0.66909", \
            "0.1239, 0.19291, 0.26013, 0.45265, 0.65459" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01297, 0.065603, 0.16602, 0.45105, 0.74811", \
            "0.014448, 0.065664, 0.16601, 0.45103, 0.74807", \
            "0.022449, 0.068076, 0.16672, 0.45133, 0.74814", \
            "0.041103, 0.075636, 0.16722, 0.45176, 0.74894", \
            "0.057226, 0.081309, 0.16781, 0.45172, 0.74877" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05998, 0.10116, 0.15355, 0.29702, 0.44641", \
            "0.085043, 0.12599, 0.17841, 0.3219, 0.47125", \
            "0.12414, 0.17106, 0.22383, 0.36776, 0.51725", \
            "0.16549, 0.22313, 0.27528, 0.41832, 0.5678", \
            "0.16407, 0.22547, 0.27704, 0.41911, 0.56813" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014584, 0.050926, 0.11782, 0.31642, 0.52401", \
            "0.015484, 0.050961, 0.11781, 0.31639, 0.52395", \
            "0.024146, 0.054441, 0.11927, 0.31702, 0.5241", \
            "0.043109, 0.062567, 0.12059, 0.31773, 0.52553", \
            "0.058286, 0.067621, 0.12182, 0.31774, 0.52531" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014151, 0.014626, 0.01477, 0.014849, 0.014876", \
            "0.013872, 0.014191, 0.01438, 0.014498, 0.014532", \
            "0.014616, 0.014502, 0.01465, 0.014814, 0.014878", \
            "0.020259, 0.018904, 0.018701, 0.018704, 0.018755", \
            "0.027179, 0.024717, 0.024137, 0.023874, 0.023846" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014501, 0.01489, 0.01502, 0.015092, 0.015117", \
            "0.014248, 0.014511, 0.014672, 0.014767, 0.014795", \
            "0.01517, 0.014953, 0.015088, 0.015219, 0.015296", \
            "0.02165, 0.020139, 0.019979, 0.019997, 0.020035", \
            "0.029309, 0.026764, 0.026281, 0.026107, 0.026097" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.015079, 0.015589, 0.015728, 0.015783, 0.015799", \
            "0.014574, 0.014855, 0.015057, 0.01517, 0.015195", \
            "0.015427, 0.0152, 0.015324, 0.015489, 0.015579", \
            "0.02184, 0.020247, 0.019986, 0.019956, 0.020001", \
            "0.029578, 0.026775, 0.026095, 0.02576, 0.025712" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014738, 0.015154, 0.015275, 0.015328, 0.015344", \
            "0.014264, 0.014497, 0.014664, 0.01475, 0.014772", \
            "0.015574, 0.015182, 0.015294, 0.015423, 0.015472", \
            "0.023097, 0.021246, 0.021009, 0.020989, 0.021022", \
            "0.031822, 0.028852, 0.028241, 0.027989, 0.027958" \
          );
        }
      }
    }
  }
  cell (fidra_dly_1) {
    area : 21.773;
    cell_leakage_power : 731.34;
    leakage_power () {
      value : 776.13;
      when : "!A";
    }
    leakage_power () {
      value : 686.55;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002007;
      rise_capacitance : 0.0020069;
      fall_capacitance : 0.002007;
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
            "0.2495, 0.30076, 0.37551, 0.57734, 0.78694", \
            "0.27972, 0.331, 0.40578, 0.60761, 0.81721", \
            "0.34411, 0.39542, 0.47019, 0.67223, 0.88226", \
            "0.47619, 0.52763, 0.60244, 0.80446, 1.0144", \
            "0.58137, 0.63303, 0.70796, 0.90999, 1.1199" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.020035, 0.073955, 0.17689, 0.47025, 0.77735", \
            "0.020045, 0.073973, 0.17692, 0.47019, 0.77732", \
            "0.020101, 0.073992, 0.17693, 0.4701, 0.77712", \
            "0.020304, 0.07415, 0.17697, 0.47014, 0.7771", \
            "0.020709, 0.074414, 0.17714, 0.47026, 0.77724" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.24116, 0.29334, 0.36021, 0.5307, 0.70628", \
            "0.27158, 0.32377, 0.39068, 0.56118, 0.73675", \
            "0.34051, 0.39273, 0.45965, 0.63038, 0.80636", \
            "0.47404, 0.52643, 0.59343, 0.76415, 0.94004", \
            "0.57237, 0.62502, 0.6922, 0.86294, 1.0388" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02201, 0.068623, 0.14838, 0.37767, 0.62063", \
            "0.022041, 0.06866, 0.14843, 0.3776, 0.62059", \
            "0.022046, 0.068698, 0.14846, 0.37776, 0.62073", \
            "0.022263, 0.068883, 0.14856, 0.37777, 0.62065", \
            "0.022648, 0.069247, 0.14882, 0.37787, 0.62072" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.023557, 0.023713, 0.023902, 0.023987, 0.023994", \
            "0.02327, 0.023428, 0.023621, 0.02371, 0.023717", \
            "0.023617, 0.023773, 0.02396, 0.02406, 0.024089", \
            "0.02747, 0.027604, 0.027783, 0.027884, 0.027911", \
            "0.033664, 0.033758, 0.03393, 0.034038, 0.034067" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.024282, 0.024409, 0.024563, 0.024612, 0.024617", \
            "0.023968, 0.024095, 0.024252, 0.024303, 0.024311", \
            "0.024214, 0.024336, 0.024491, 0.024552, 0.024581", \
            "0.027999, 0.028095, 0.02825, 0.028319, 0.028349", \
            "0.034165, 0.034217, 0.03437, 0.034448, 0.034474" \
          );
        }
      }
    }
  }
  cell (fidra_dtmr_1) {
    area : 203.21;
    cell_leakage_power : 3833.9;
    leakage_power () {
      value : 3723.6;
      when : "!D&CLK&!Q";
    }
    leakage_power () {
      value : 3529.9;
      when : "D&CLK&!Q";
    }
    leakage_power () {
      value : 3620.3;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 3760.4;
      when : "D&CLK&Q";
    }
    leakage_power () {
      value : 4074.3;
      when : "!D&CLK&Q";
    }
    leakage_power () {
      value : 4243.4;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 3875;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 3844.5;
      when : "D&!CLK&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.011865;
      rise_capacitance : 0.011865;
      fall_capacitance : 0.011865;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.49229, 0.58373, 0.82413", \
            "0.40085, 0.49229, 0.73269", \
            "0.1917, 0.28939, 0.52354" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.51104, 0.60873, 0.84288", \
            "0.45085, 0.54854, 0.78269", \
            "0.3167, 0.41439, 0.64854" \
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
            "0.047298, -0.0077975, -0.095185", \
            "0.14441, 0.07994, -0.0011975", \
            "0.37303, 0.27106, 0.17586" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00511, -0.023423, -0.02956", \
            "0.067848, 0.022127, 0.014428", \
            "0.1996, 0.10856, 0.068052" \
          );
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.080026, 0.079629, 0.080395, 0.088012, 0.10035");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.076382, 0.075923, 0.07637, 0.083898, 0.096172");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0085241;
      rise_capacitance : 0.0085296;
      fall_capacitance : 0.0085187;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.095768, 0.21721, 0.50628");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.098172, 0.21379, 0.43274");
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.055749, 0.054383, 0.055617, 0.071353, 0.096747");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.072532, 0.071703, 0.073669, 0.091771, 0.11932");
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
            "0.1919, 0.23222, 0.30224, 0.49643, 0.6988", \
            "0.22418, 0.26502, 0.33683, 0.53079, 0.7331", \
            "0.29205, 0.33288, 0.4038, 0.59788, 0.80017", \
            "0.42899, 0.46988, 0.54125, 0.73528, 0.93756", \
            "0.5327, 0.57381, 0.6452, 0.83922, 1.0415" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011093, 0.064384, 0.16639, 0.45148, 0.74856", \
            "0.012175, 0.064595, 0.16661, 0.45153, 0.74845", \
            "0.012084, 0.064893, 0.16658, 0.45157, 0.74838", \
            "0.012162, 0.064251, 0.16647, 0.45157, 0.74847", \
            "0.012371, 0.064601, 0.16646, 0.45155, 0.74851" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.16261, 0.19438, 0.24644, 0.39016, 0.53967", \
            "0.19492, 0.22761, 0.27982, 0.42337, 0.5728", \
            "0.26161, 0.29415, 0.34672, 0.49037, 0.63984", \
            "0.39099, 0.42351, 0.47697, 0.62062, 0.7701", \
            "0.49157, 0.52442, 0.57708, 0.72058, 0.87008" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.010233, 0.046531, 0.11734, 0.31644, 0.52405", \
            "0.011495, 0.047177, 0.1179, 0.31674, 0.52415", \
            "0.011264, 0.046948, 0.118, 0.31661, 0.52424", \
            "0.011453, 0.047085, 0.11775, 0.31655, 0.52408", \
            "0.01164, 0.047345, 0.11757, 0.31666, 0.52413" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1073, 0.10788, 0.10798, 0.10794, 0.10792", \
            "0.10601, 0.10675, 0.10724, 0.10717, 0.10715", \
            "0.10818, 0.10884, 0.10915, 0.10911, 0.10909", \
            "0.12618, 0.12676, 0.12705, 0.12696, 0.12692", \
            "0.15341, 0.15401, 0.15421, 0.15412, 0.15408" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.10537, 0.106, 0.10627, 0.10653, 0.10664", \
            "0.10371, 0.10443, 0.10487, 0.10511, 0.10522", \
            "0.10488, 0.10562, 0.10595, 0.10617, 0.10627", \
            "0.12181, 0.12245, 0.12279, 0.12299, 0.12309", \
            "0.14946, 0.15013, 0.15035, 0.1505, 0.15058" \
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
    cell_leakage_power : 290.58;
    leakage_power () {
      value : 491.13;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 438.52;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 250.64;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 375.85;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 85.81;
      when : "A&B&C";
    }
    leakage_power () {
      value : 183.5;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 377.5;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 121.72;
      when : "A&B&!C";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0065413;
      rise_capacitance : 0.0065938;
      fall_capacitance : 0.0064888;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006812;
      rise_capacitance : 0.006845;
      fall_capacitance : 0.006779;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0035511;
      rise_capacitance : 0.0035511;
      fall_capacitance : 0.0035512;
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
            "0.049019, 0.091727, 0.16228, 0.357, 0.55958", \
            "0.071976, 0.11502, 0.18553, 0.38021, 0.58274", \
            "0.10909, 0.15592, 0.22689, 0.42201, 0.62473", \
            "0.17852, 0.23922, 0.31255, 0.50905, 0.71208", \
            "0.22837, 0.30209, 0.3808, 0.58266, 0.78823" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012233, 0.06525, 0.16712, 0.45215, 0.74918", \
            "0.013423, 0.065251, 0.16697, 0.452, 0.74904", \
            "0.019027, 0.067713, 0.16815, 0.45258, 0.74934", \
            "0.033042, 0.079695, 0.17385, 0.45555, 0.75126", \
            "0.045391, 0.095782, 0.18491, 0.46498, 0.75871" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.060847, 0.098181, 0.1514, 0.29551, 0.44511", \
            "0.080997, 0.11867, 0.17198, 0.31613, 0.46572", \
            "0.11784, 0.15997, 0.21445, 0.35934, 0.50908", \
            "0.19151, 0.24612, 0.30518, 0.4523, 0.60271", \
            "0.24702, 0.31282, 0.37886, 0.53283, 0.68687" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013444, 0.050267, 0.1198, 0.3183, 0.52581", \
            "0.014361, 0.050578, 0.11989, 0.31832, 0.5258", \
            "0.019384, 0.054416, 0.12218, 0.31929, 0.52626", \
            "0.032481, 0.067756, 0.13074, 0.32381, 0.52973", \
            "0.044446, 0.0831, 0.14431, 0.33616, 0.54018" \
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
            "0.049151, 0.092014, 0.1626, 0.35734, 0.55992", \
            "0.075382, 0.11847, 0.18913, 0.38394, 0.58653", \
            "0.11836, 0.16488, 0.23596, 0.43132, 0.63412", \
            "0.19761, 0.25791, 0.33004, 0.52613, 0.72935", \
            "0.25879, 0.33276, 0.40959, 0.60988, 0.81498" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01253, 0.065272, 0.16716, 0.45219, 0.74922", \
            "0.013893, 0.065463, 0.16715, 0.45215, 0.74915", \
            "0.020462, 0.067846, 0.16863, 0.45274, 0.74926", \
            "0.035817, 0.079685, 0.17322, 0.45572, 0.75186", \
            "0.049976, 0.097277, 0.18383, 0.46389, 0.75821" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06111, 0.098453, 0.15166, 0.29574, 0.44532", \
            "0.086279, 0.12364, 0.17691, 0.32098, 0.47053", \
            "0.13236, 0.17428, 0.22872, 0.3738, 0.5235", \
            "0.22219, 0.277, 0.33447, 0.48052, 0.63095", \
            "0.29701, 0.36372, 0.42777, 0.57867, 0.73162" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01345, 0.050287, 0.11983, 0.31836, 0.52587", \
            "0.014308, 0.050452, 0.11984, 0.31832, 0.52579", \
            "0.021051, 0.054576, 0.1226, 0.3195, 0.5262", \
            "0.036235, 0.068473, 0.12957, 0.32336, 0.53015", \
            "0.050311, 0.085775, 0.14276, 0.33322, 0.53805" \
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
            "0.043861, 0.086621, 0.15697, 0.35147, 0.55394", \
            "0.069545, 0.11248, 0.18297, 0.37769, 0.58024", \
            "0.10881, 0.15581, 0.22663, 0.42153, 0.62415", \
            "0.17489, 0.24016, 0.31449, 0.51047, 0.71323", \
            "0.21655, 0.29914, 0.3825, 0.5845, 0.79027" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012232, 0.065358, 0.16681, 0.45186, 0.74891", \
            "0.013928, 0.06527, 0.16694, 0.45201, 0.74903", \
            "0.020861, 0.06946, 0.16831, 0.45237, 0.74903", \
            "0.03806, 0.088227, 0.17638, 0.45562, 0.75135", \
            "0.054224, 0.11175, 0.19318, 0.46718, 0.76017" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.053976, 0.091135, 0.14417, 0.28804, 0.43753", \
            "0.079212, 0.11666, 0.16979, 0.3137, 0.46318", \
            "0.12178, 0.16382, 0.21797, 0.36266, 0.51225", \
            "0.20167, 0.25878, 0.31812, 0.46496, 0.61501", \
            "0.26273, 0.33411, 0.40388, 0.55876, 0.71263" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013188, 0.05009, 0.11953, 0.31804, 0.52557", \
            "0.014449, 0.050362, 0.1196, 0.31808, 0.52559", \
            "0.021347, 0.054555, 0.12217, 0.31908, 0.52577", \
            "0.038376, 0.071039, 0.13523, 0.32381, 0.52935", \
            "0.054605, 0.091903, 0.15547, 0.33856, 0.5407" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011049, 0.012183, 0.012352, 0.012454, 0.012496", \
            "0.010797, 0.011198, 0.011395, 0.011507, 0.011538", \
            "0.012756, 0.01276, 0.012949, 0.013145, 0.013232", \
            "0.023009, 0.022149, 0.022085, 0.022187, 0.022269", \
            "0.037789, 0.036125, 0.035788, 0.03571, 0.035746" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011142, 0.011609, 0.011768, 0.01187, 0.011913", \
            "0.010913, 0.011251, 0.011441, 0.011565, 0.01161", \
            "0.012607, 0.012579, 0.012756, 0.01291, 0.012972", \
            "0.023109, 0.022168, 0.022158, 0.022268, 0.022334", \
            "0.037881, 0.036083, 0.035842, 0.03583, 0.03587" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011751, 0.012302, 0.012476, 0.012571, 0.012609", \
            "0.011359, 0.01168, 0.011908, 0.012063, 0.012113", \
            "0.013218, 0.013127, 0.013293, 0.01349, 0.013577", \
            "0.024151, 0.023106, 0.02299, 0.023063, 0.023137", \
            "0.039696, 0.03772, 0.037291, 0.037149, 0.037166" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011489, 0.01197, 0.012124, 0.012214, 0.01225", \
            "0.0112, 0.011504, 0.0117, 0.011826, 0.011867", \
            "0.013332, 0.013188, 0.013354, 0.013518, 0.013586", \
            "0.024436, 0.023227, 0.023166, 0.023258, 0.023323", \
            "0.039907, 0.037693, 0.037349, 0.037285, 0.037315" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0094445, 0.0096075, 0.0097289, 0.0097719, 0.0097808", \
            "0.0094393, 0.0097475, 0.0099576, 0.010094, 0.010134", \
            "0.011438, 0.011197, 0.01132, 0.011469, 0.011532", \
            "0.022512, 0.021631, 0.021374, 0.021346, 0.021381", \
            "0.038356, 0.036769, 0.036085, 0.035753, 0.035704" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0096496, 0.010119, 0.010254, 0.010321, 0.010343", \
            "0.0097251, 0.010019, 0.010204, 0.010314, 0.010348", \
            "0.011965, 0.01181, 0.011968, 0.012117, 0.012176", \
            "0.023247, 0.021951, 0.021857, 0.021877, 0.021913", \
            "0.039127, 0.036726, 0.036497, 0.036297, 0.03628" \
          );
        }
      }
    }
  }
}
