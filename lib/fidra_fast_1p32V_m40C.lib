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
      capacitance : 0.0045995;
      rise_capacitance : 0.0046048;
      fall_capacitance : 0.0045943;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0044719;
      rise_capacitance : 0.0044658;
      fall_capacitance : 0.0044779;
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
            "0.046057, 0.091068, 0.16128, 0.35576, 0.55826", \
            "0.068605, 0.11393, 0.18421, 0.37878, 0.58128", \
            "0.10159, 0.15173, 0.22193, 0.41661, 0.61933", \
            "0.1265, 0.18984, 0.259, 0.45286, 0.6552", \
            "0.10381, 0.17426, 0.24246, 0.43535, 0.6373" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012954, 0.065579, 0.16598, 0.45103, 0.74809", \
            "0.014259, 0.065646, 0.16601, 0.45103, 0.74808", \
            "0.020717, 0.067887, 0.1664, 0.45116, 0.74816", \
            "0.03803, 0.075727, 0.16726, 0.45149, 0.74848", \
            "0.052672, 0.081904, 0.16809, 0.45169, 0.74878" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.057252, 0.098365, 0.15077, 0.29429, 0.4437", \
            "0.077855, 0.11908, 0.17155, 0.31514, 0.46454", \
            "0.10921, 0.1557, 0.20851, 0.35225, 0.50191", \
            "0.13751, 0.19484, 0.24792, 0.39102, 0.5403", \
            "0.12213, 0.18448, 0.23751, 0.37996, 0.529" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014552, 0.050876, 0.11777, 0.31637, 0.52397", \
            "0.015523, 0.050963, 0.11776, 0.31639, 0.52396", \
            "0.021844, 0.054164, 0.11876, 0.31671, 0.52415", \
            "0.038578, 0.062283, 0.12084, 0.31723, 0.52483", \
            "0.05231, 0.067724, 0.12244, 0.31753, 0.52492" \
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
            "0.047979, 0.093058, 0.16325, 0.35768, 0.56015", \
            "0.074382, 0.11959, 0.18987, 0.38439, 0.58687", \
            "0.11087, 0.16119, 0.23138, 0.42616, 0.62877", \
            "0.14123, 0.20415, 0.27273, 0.4665, 0.66902", \
            "0.1239, 0.19273, 0.25995, 0.45248, 0.65444" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012974, 0.065586, 0.16601, 0.45105, 0.74811", \
            "0.014453, 0.065648, 0.166, 0.45103, 0.74807", \
            "0.022463, 0.068049, 0.16672, 0.45133, 0.74814", \
            "0.041132, 0.075529, 0.16721, 0.45176, 0.74897", \
            "0.057252, 0.081124, 0.16779, 0.45176, 0.74881" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.059893, 0.10106, 0.15344, 0.29692, 0.4463", \
            "0.084929, 0.12587, 0.17828, 0.32177, 0.47113", \
            "0.12383, 0.17075, 0.22351, 0.36745, 0.51691", \
            "0.16495, 0.22252, 0.27465, 0.41769, 0.56718", \
            "0.1635, 0.22479, 0.27631, 0.41838, 0.56739" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014576, 0.050888, 0.11781, 0.31642, 0.52401", \
            "0.015501, 0.050926, 0.11779, 0.31639, 0.52395", \
            "0.024196, 0.054411, 0.11926, 0.31703, 0.5241", \
            "0.04331, 0.062458, 0.12055, 0.31771, 0.52552", \
            "0.058666, 0.067503, 0.12181, 0.31773, 0.52533" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013989, 0.014463, 0.014607, 0.014686, 0.014714", \
            "0.013723, 0.014043, 0.014231, 0.014349, 0.014383", \
            "0.014477, 0.014363, 0.014511, 0.014675, 0.014738", \
            "0.020126, 0.01877, 0.018567, 0.01857, 0.018621", \
            "0.027045, 0.024584, 0.024004, 0.023741, 0.023713" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014378, 0.014766, 0.014896, 0.014968, 0.014994", \
            "0.014174, 0.014438, 0.014599, 0.014695, 0.014723", \
            "0.015156, 0.014937, 0.015072, 0.015202, 0.015276", \
            "0.021661, 0.02014, 0.019979, 0.019996, 0.020033", \
            "0.029351, 0.02679, 0.026303, 0.026126, 0.026114" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.015084, 0.015594, 0.015733, 0.015788, 0.015804", \
            "0.014582, 0.014864, 0.015065, 0.015179, 0.015204", \
            "0.01544, 0.015212, 0.015337, 0.015501, 0.015591", \
            "0.021855, 0.020261, 0.019999, 0.01997, 0.020014", \
            "0.029589, 0.026788, 0.026108, 0.025774, 0.025725" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014668, 0.015087, 0.015207, 0.015259, 0.015275", \
            "0.014192, 0.014426, 0.014593, 0.014679, 0.0147", \
            "0.015498, 0.015103, 0.015216, 0.015344, 0.015394", \
            "0.023013, 0.021155, 0.020916, 0.020894, 0.020928", \
            "0.031763, 0.028775, 0.02816, 0.027904, 0.027872" \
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
      capacitance : 0.001789;
      rise_capacitance : 0.0017889;
      fall_capacitance : 0.001789;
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
            "0.24828, 0.29954, 0.37428, 0.57612, 0.78571", \
            "0.27851, 0.32979, 0.40457, 0.6064, 0.816", \
            "0.34243, 0.39374, 0.46851, 0.67058, 0.88058", \
            "0.4736, 0.52503, 0.59985, 0.80186, 1.0118", \
            "0.57814, 0.6298, 0.70472, 0.90678, 1.1167" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.020007, 0.073949, 0.17689, 0.47025, 0.77735", \
            "0.020069, 0.073988, 0.17693, 0.47019, 0.77732", \
            "0.020098, 0.074012, 0.17694, 0.47032, 0.77709", \
            "0.020258, 0.074128, 0.17696, 0.47009, 0.77713", \
            "0.020708, 0.074413, 0.17711, 0.47033, 0.77722" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.23975, 0.29193, 0.35879, 0.52928, 0.70486", \
            "0.27022, 0.32243, 0.38932, 0.55982, 0.7354", \
            "0.33875, 0.39095, 0.45788, 0.62859, 0.8046", \
            "0.47147, 0.52385, 0.59086, 0.76157, 0.93746", \
            "0.56928, 0.62193, 0.68911, 0.85984, 1.0357" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.022001, 0.068619, 0.14838, 0.37767, 0.62063", \
            "0.022017, 0.068657, 0.14844, 0.37758, 0.62059", \
            "0.022039, 0.068661, 0.14843, 0.37776, 0.62074", \
            "0.022267, 0.068862, 0.14854, 0.37777, 0.62061", \
            "0.022656, 0.069243, 0.14879, 0.37785, 0.62066" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.023415, 0.023573, 0.023761, 0.023846, 0.023853", \
            "0.023162, 0.023321, 0.023514, 0.023603, 0.02361", \
            "0.023531, 0.023687, 0.023875, 0.023974, 0.024003", \
            "0.027402, 0.027537, 0.027717, 0.027817, 0.027844", \
            "0.033605, 0.0337, 0.033873, 0.033981, 0.034011" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.024099, 0.024226, 0.02438, 0.024429, 0.024434", \
            "0.023816, 0.023945, 0.024101, 0.024153, 0.02416", \
            "0.024084, 0.024206, 0.024362, 0.024422, 0.024452", \
            "0.027885, 0.027982, 0.028137, 0.028207, 0.028236", \
            "0.034059, 0.034112, 0.034266, 0.034343, 0.034369" \
          );
        }
      }
    }
  }
  cell (fidra_dtmr_1) {
    area : 200.79;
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
      capacitance : 0.011353;
      rise_capacitance : 0.011353;
      fall_capacitance : 0.011353;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.48903, 0.58047, 0.82087", \
            "0.39759, 0.48903, 0.72943", \
            "0.18844, 0.27988, 0.52028" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.50778, 0.60547, 0.83337", \
            "0.44759, 0.54528, 0.77943", \
            "0.31344, 0.41113, 0.64528" \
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
            "0.37303, 0.27263, 0.17586" \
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
          values ("0.079363, 0.079051, 0.079826, 0.087466, 0.09987");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.075724, 0.075351, 0.07582, 0.083393, 0.095669");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0083003;
      rise_capacitance : 0.008305;
      fall_capacitance : 0.0082956;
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
          values ("0.055965, 0.054585, 0.055797, 0.071512, 0.096895");
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.072653, 0.071816, 0.073767, 0.091852, 0.11939");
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
            "0.19185, 0.23216, 0.30218, 0.49637, 0.69875", \
            "0.22412, 0.26495, 0.33675, 0.53071, 0.73304", \
            "0.292, 0.33281, 0.40373, 0.59781, 0.80011", \
            "0.42899, 0.46987, 0.54125, 0.73528, 0.93756", \
            "0.53274, 0.57385, 0.64526, 0.83928, 1.0416" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011084, 0.064369, 0.16638, 0.45147, 0.74855", \
            "0.012176, 0.064589, 0.16659, 0.45151, 0.74845", \
            "0.012085, 0.064879, 0.16658, 0.45156, 0.74837", \
            "0.01215, 0.064238, 0.16646, 0.45156, 0.74847", \
            "0.012365, 0.064583, 0.16645, 0.45153, 0.74854" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.16239, 0.19415, 0.2462, 0.38993, 0.53943", \
            "0.19472, 0.22738, 0.2796, 0.42316, 0.57259", \
            "0.26141, 0.29391, 0.34646, 0.49012, 0.63958", \
            "0.39075, 0.42324, 0.47669, 0.62033, 0.76981", \
            "0.49128, 0.5241, 0.57672, 0.72021, 0.86971" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.010199, 0.046521, 0.11733, 0.31643, 0.52405", \
            "0.011424, 0.047133, 0.1179, 0.31674, 0.52415", \
            "0.011279, 0.046974, 0.11799, 0.31659, 0.52422", \
            "0.011356, 0.047083, 0.11772, 0.31656, 0.52408", \
            "0.011551, 0.047333, 0.11753, 0.31666, 0.52411" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.10746, 0.10804, 0.10815, 0.1081, 0.10808", \
            "0.10616, 0.10689, 0.10738, 0.10732, 0.10729", \
            "0.10831, 0.10897, 0.10928, 0.10924, 0.10922", \
            "0.1263, 0.12688, 0.12718, 0.12709, 0.12705", \
            "0.15352, 0.15412, 0.15433, 0.15424, 0.1542" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.10544, 0.10608, 0.10634, 0.10659, 0.10671", \
            "0.10377, 0.10449, 0.10492, 0.10517, 0.10528", \
            "0.10491, 0.10565, 0.10598, 0.1062, 0.1063", \
            "0.12182, 0.12246, 0.1228, 0.12299, 0.12309", \
            "0.14946, 0.15013, 0.15034, 0.15049, 0.15057" \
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
      capacitance : 0.0065409;
      rise_capacitance : 0.0065934;
      fall_capacitance : 0.0064884;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0068107;
      rise_capacitance : 0.0068437;
      fall_capacitance : 0.0067778;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0034592;
      rise_capacitance : 0.0034592;
      fall_capacitance : 0.0034593;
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
            "0.048976, 0.09168, 0.16223, 0.35696, 0.55953", \
            "0.071926, 0.11497, 0.18548, 0.38016, 0.58268", \
            "0.10902, 0.15583, 0.22681, 0.42193, 0.62465", \
            "0.1784, 0.23908, 0.31241, 0.50891, 0.71194", \
            "0.22821, 0.30191, 0.3806, 0.58247, 0.78805" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012215, 0.065242, 0.16711, 0.45214, 0.74917", \
            "0.013414, 0.065243, 0.16696, 0.45199, 0.74904", \
            "0.019024, 0.067704, 0.16815, 0.45257, 0.74933", \
            "0.033026, 0.079682, 0.17385, 0.45555, 0.75124", \
            "0.045381, 0.095758, 0.1849, 0.46498, 0.75871" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.060789, 0.098111, 0.15133, 0.29544, 0.44504", \
            "0.080935, 0.11859, 0.1719, 0.31605, 0.46565", \
            "0.11775, 0.15987, 0.21435, 0.35923, 0.50897", \
            "0.19138, 0.24596, 0.30502, 0.45214, 0.60255", \
            "0.24684, 0.31263, 0.37865, 0.53262, 0.68667" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013432, 0.050254, 0.11979, 0.31829, 0.5258", \
            "0.014352, 0.050567, 0.11988, 0.31832, 0.52579", \
            "0.019371, 0.054397, 0.12217, 0.31929, 0.52625", \
            "0.032469, 0.067735, 0.13073, 0.32382, 0.52974", \
            "0.044434, 0.083078, 0.14429, 0.33616, 0.54018" \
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
            "0.049111, 0.091968, 0.16255, 0.35729, 0.55987", \
            "0.075333, 0.11842, 0.18907, 0.38389, 0.58647", \
            "0.11829, 0.16479, 0.23587, 0.43123, 0.63403", \
            "0.19747, 0.25776, 0.32988, 0.52597, 0.72919", \
            "0.25861, 0.33256, 0.40938, 0.60967, 0.81478" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012514, 0.065265, 0.16715, 0.45219, 0.74921", \
            "0.01388, 0.065455, 0.16715, 0.45214, 0.74914", \
            "0.020457, 0.067838, 0.16862, 0.45273, 0.74925", \
            "0.035803, 0.079664, 0.17322, 0.45571, 0.75182", \
            "0.049961, 0.09725, 0.18382, 0.4639, 0.75821" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.061055, 0.098386, 0.15159, 0.29567, 0.44525", \
            "0.086222, 0.12358, 0.17684, 0.32091, 0.47046", \
            "0.13227, 0.17418, 0.22861, 0.37369, 0.52339", \
            "0.22204, 0.27684, 0.33429, 0.48034, 0.63077", \
            "0.29682, 0.36351, 0.42753, 0.57844, 0.73139" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013434, 0.050273, 0.11983, 0.31835, 0.52587", \
            "0.014302, 0.05044, 0.11983, 0.31831, 0.52578", \
            "0.021038, 0.054559, 0.12259, 0.31949, 0.5262", \
            "0.036225, 0.068447, 0.12956, 0.32336, 0.53015", \
            "0.050301, 0.085742, 0.14273, 0.33322, 0.53806" \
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
            "0.043717, 0.086479, 0.15683, 0.35133, 0.5538", \
            "0.069403, 0.11232, 0.18282, 0.37754, 0.58008", \
            "0.10864, 0.15564, 0.22645, 0.42134, 0.62396", \
            "0.17466, 0.23993, 0.31426, 0.51023, 0.71298", \
            "0.21628, 0.29887, 0.38222, 0.58421, 0.78999" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.012233, 0.065348, 0.16681, 0.45186, 0.74891", \
            "0.013929, 0.065265, 0.16693, 0.452, 0.74903", \
            "0.020834, 0.069446, 0.16829, 0.45235, 0.74903", \
            "0.038047, 0.088215, 0.17636, 0.45561, 0.75132", \
            "0.054221, 0.11173, 0.19318, 0.46717, 0.76016" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05379, 0.090934, 0.14397, 0.28784, 0.43732", \
            "0.079031, 0.11647, 0.16959, 0.3135, 0.46299", \
            "0.12159, 0.16361, 0.21773, 0.36241, 0.512", \
            "0.20144, 0.25852, 0.31784, 0.46466, 0.6147", \
            "0.26246, 0.33381, 0.40355, 0.55842, 0.71229" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.013177, 0.050075, 0.11952, 0.31803, 0.52556", \
            "0.014411, 0.050353, 0.1196, 0.31807, 0.52559", \
            "0.021325, 0.054518, 0.12212, 0.31906, 0.52577", \
            "0.038373, 0.07101, 0.13519, 0.32379, 0.52931", \
            "0.054596, 0.091875, 0.15545, 0.33856, 0.54069" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011053, 0.012187, 0.012357, 0.012458, 0.0125", \
            "0.0108, 0.011202, 0.011398, 0.01151, 0.011542", \
            "0.012761, 0.012765, 0.012954, 0.01315, 0.013237", \
            "0.023015, 0.022156, 0.022091, 0.022193, 0.022275", \
            "0.037797, 0.036132, 0.035795, 0.035718, 0.035753" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011114, 0.011582, 0.01174, 0.011843, 0.011886", \
            "0.010886, 0.011224, 0.011414, 0.011538, 0.011583", \
            "0.01258, 0.012553, 0.01273, 0.012884, 0.012946", \
            "0.023084, 0.022143, 0.022133, 0.022243, 0.022309", \
            "0.037857, 0.036059, 0.035818, 0.035806, 0.035847" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011753, 0.012304, 0.012478, 0.012573, 0.012612", \
            "0.011361, 0.011683, 0.01191, 0.012065, 0.012116", \
            "0.013222, 0.01313, 0.013296, 0.013493, 0.01358", \
            "0.024155, 0.02311, 0.022995, 0.023067, 0.023141", \
            "0.039701, 0.037725, 0.037296, 0.037155, 0.037172" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011463, 0.011945, 0.012099, 0.012189, 0.012225", \
            "0.011175, 0.011479, 0.011676, 0.011801, 0.011843", \
            "0.013307, 0.013164, 0.01333, 0.013494, 0.013562", \
            "0.024413, 0.023204, 0.023143, 0.023235, 0.023301", \
            "0.039885, 0.03767, 0.037327, 0.037263, 0.037293" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0094608, 0.0096263, 0.0097477, 0.0097912, 0.0098002", \
            "0.0094646, 0.0097727, 0.0099827, 0.010119, 0.010159", \
            "0.011468, 0.011228, 0.011352, 0.011501, 0.011563", \
            "0.022546, 0.021665, 0.021409, 0.021381, 0.021415", \
            "0.038391, 0.036805, 0.036121, 0.035789, 0.03574" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0095835, 0.010052, 0.010188, 0.010255, 0.010277", \
            "0.0096669, 0.0099613, 0.010145, 0.010256, 0.01029", \
            "0.011909, 0.011755, 0.011913, 0.012062, 0.012121", \
            "0.023195, 0.021898, 0.021805, 0.021825, 0.021861", \
            "0.039076, 0.036674, 0.036446, 0.036246, 0.036228" \
          );
        }
      }
    }
  }
}
