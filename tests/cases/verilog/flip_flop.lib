library (fidra_typ_1p20V_25C) {
  comment : "Flip-flop case for the tests of python -m fidra.verilog, with made-up tables";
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
  power_lut_template (energy_slew_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (fidra_dtmr_1) {
    area : 198.37;
    cell_leakage_power : 902.44;
    leakage_power () {
      value : 881.3;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 917.6;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 896.2;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 874.9;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 905.8;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 931.4;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 918.7;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 893.6;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0061874;
      rise_capacitance : 0.0062291;
      fall_capacitance : 0.0061457;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.18671, 0.2109, 0.39051" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.17064, 0.1962, 0.3604" \
          );
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.01201, 0.012305, 0.01265, 0.014729, 0.017186" \
          );
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.010729, 0.010964, 0.011515, 0.013081, 0.015461" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.010482;
      rise_capacitance : 0.010517;
      fall_capacitance : 0.010447;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.37556, 0.44127, 0.87379", \
            "0.35179, 0.41956, 0.84117", \
            "0.20192, 0.26104, 0.692" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.33971, 0.39078, 0.74669", \
            "0.32173, 0.37467, 0.72483", \
            "0.19294, 0.24354, 0.58553" \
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
            "0.012057, -0.0064164, -0.13774", \
            "0.033883, 0.015226, -0.11562", \
            "0.18619, 0.16695, 0.037336" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.031709, 0.01592, -0.093048", \
            "0.056456, 0.04125, -0.068393", \
            "0.22949, 0.2176, 0.10525" \
          );
        }
      }
      internal_power () {
        rise_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.004312, 0.0044335, 0.0046234, 0.0056878, 0.0069801" \
          );
        }
        fall_power (energy_slew_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0039344, 0.004022, 0.0042368, 0.0052095, 0.0063788" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.26913, 0.3287, 0.44221, 0.77236, 1.1536", \
            "0.27714, 0.33408, 0.44947, 0.7713, 1.1561", \
            "0.28952, 0.3527, 0.46555, 0.78969, 1.1616", \
            "0.33804, 0.3922, 0.50969, 0.83526, 1.2019", \
            "0.39178, 0.45898, 0.56439, 0.89581, 1.269" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.023119, 0.10783, 0.26758, 0.71112, 1.1818", \
            "0.023404, 0.1102, 0.26679, 0.70914, 1.1674", \
            "0.02438, 0.11138, 0.26689, 0.70599, 1.1648", \
            "0.027713, 0.11387, 0.27347, 0.71118, 1.1621", \
            "0.032806, 0.11851, 0.2783, 0.72806, 1.1864" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.28631, 0.32951, 0.41101, 0.64313, 0.93521", \
            "0.29497, 0.3384, 0.41906, 0.6552, 0.93087", \
            "0.30575, 0.35219, 0.42723, 0.66559, 0.94218", \
            "0.35952, 0.40329, 0.48033, 0.71764, 0.9942", \
            "0.42512, 0.47006, 0.54602, 0.80024, 1.0723" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.024356, 0.079416, 0.18148, 0.46517, 0.75619", \
            "0.025162, 0.081231, 0.18239, 0.4669, 0.75589", \
            "0.025868, 0.081137, 0.18267, 0.47194, 0.75843", \
            "0.030433, 0.087045, 0.1885, 0.4689, 0.77011", \
            "0.036587, 0.092397, 0.19683, 0.48331, 0.77919" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.031664, 0.031789, 0.031719, 0.032415, 0.03247", \
            "0.032248, 0.031948, 0.031948, 0.032634, 0.033012", \
            "0.032868, 0.032877, 0.03297, 0.03314, 0.032973", \
            "0.034848, 0.034757, 0.034566, 0.034793, 0.035244", \
            "0.037601, 0.03804, 0.038363, 0.038129, 0.038821" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02999, 0.030007, 0.029661, 0.029764, 0.029983", \
            "0.029597, 0.029643, 0.030018, 0.030426, 0.030601", \
            "0.030312, 0.030478, 0.03066, 0.030343, 0.030984", \
            "0.032699, 0.03264, 0.03269, 0.032685, 0.032665", \
            "0.035362, 0.035017, 0.035487, 0.035841, 0.035567" \
          );
        }
      }
    }
  }
}
