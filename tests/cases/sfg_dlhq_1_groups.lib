    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0022;
      max_transition : 1;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.03, 0.1, 0.3");
          index_2 ("0.03, 0.1, 0.3");
          values ( \
            "0.1, 0.101, 0.102", \
            "0.11, 0.111, 0.112", \
            "0.12, 0.121, 0.122" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.03, 0.1, 0.3");
          index_2 ("0.03, 0.1, 0.3");
          values ( \
            "0.05, 0.051, 0.052", \
            "0.06, 0.061, 0.062", \
            "0.07, 0.071, 0.072" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.03, 0.1, 0.3");
          index_2 ("0.03, 0.1, 0.3");
          values ( \
            "-0.02, -0.021, -0.022", \
            "-0.03, -0.031, -0.032", \
            "-0.04, -0.041, -0.042" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.03, 0.1, 0.3");
          index_2 ("0.03, 0.1, 0.3");
          values ( \
            "0.005, 0.006, 0.007", \
            "-0.005, -0.004, -0.003", \
            "-0.015, -0.014, -0.013" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_energy_5) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          values ("0.001, 0.002, 0.003, 0.004, 0.005");
        }
        fall_power (passive_energy_5) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          values ("0.0015, 0.0025, 0.0035, 0.0045, 0.0055");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0032;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0034;
      max_transition : 1;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.03, 0.1, 0.3");
          values ("0.08, 0.09, 0.1");
        }
      }
      internal_power () {
        when : "(D&Q)|(!D&!Q)";
        rise_power (passive_energy_5) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          values ("0.01, 0.011, 0.012, 0.013, 0.014");
        }
        fall_power (passive_energy_5) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          values ("0.02, 0.021, 0.022, 0.023, 0.024");
        }
      }
    }
