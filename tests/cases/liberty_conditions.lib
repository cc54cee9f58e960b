/* four cells whose unconditional internal power tables overlap their conditional ones */
library (liberty_conditions) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (passive_1x2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1");
  }
  cell (flop) {
    area : 10;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        when : "RESET_B";
        rise_power (passive_1x2) {
          values ("0.011, 0.012");
        }
        fall_power (passive_1x2) {
          values ("0.013, 0.014");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (passive_1x2) {
          values ("0.015, 0.016");
        }
        fall_power (passive_1x2) {
          values ("0.017, 0.018");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (passive_1x2) {
          values ("0.001, 0.002");
        }
        fall_power (passive_1x2) {
          values ("0.003, 0.004");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.002;
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive_1x2) {
          values ("0.010, 0.011");
        }
        fall_power (passive_1x2) {
          values ("0.020, 0.021");
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        rise_power (passive_1x2) {
          values ("0.012, 0.013");
        }
        fall_power (passive_1x2) {
          values ("0.022, 0.023");
        }
      }
      internal_power () {
        when : "(D * !RESET_B * !Q) | (!D*!RESET_B*!Q)";
        rise_power (passive_1x2) {
          values ("0.014, 0.015");
        }
        fall_power (passive_1x2) {
          values ("0.024, 0.025");
        }
      }
      internal_power () {
        when : "!D RESET_B";
        rise_power (passive_1x2) {
          values ("0.016, 0.017");
        }
        fall_power (passive_1x2) {
          values ("0.026, 0.027");
        }
      }
      internal_power () {
        rise_power (passive_1x2) {
          values ("0.010, 0.011");
        }
        fall_power (passive_1x2) {
          values ("0.022, 0.023");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      internal_power () {
        when : "CLK";
        rise_power (passive_1x2) {
          values ("0.001, 0.002");
        }
        fall_power (passive_1x2) {
          values ("0.003, 0.004");
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B) + (!CLK * !RESET_B)";
        rise_power (passive_1x2) {
          values ("0.005, 0.006");
        }
        fall_power (passive_1x2) {
          values ("0.007, 0.008");
        }
      }
      internal_power () {
        rise_power (passive_1x2) {
          values ("0.009, 0.010");
        }
        fall_power (passive_1x2) {
          values ("0.011, 0.012");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.001;
    }
  }
  cell (clock_gate) {
    area : 8;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK * int_GATE";
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      capacitance : 0.005;
    }
    pin (GATE) {
      clock_gate_enable_pin : true;
      direction : input;
      capacitance : 0.002;
      internal_power () {
        when : "!CLK";
        rise_power (passive_1x2) {
          values ("0.019, 0.020");
        }
        fall_power (passive_1x2) {
          values ("0.013, 0.026");
        }
      }
      internal_power () {
        rise_power (passive_1x2) {
          values ("0.019, 0.020");
        }
        fall_power (passive_1x2) {
          values ("0.013, 0.026");
        }
      }
    }
  }
  cell (xor) {
    area : 4;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (passive_1x2) {
          values ("0.002, 0.003");
        }
        fall_power (passive_1x2) {
          values ("0.004, 0.005");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (passive_1x2) {
          values ("0.006, 0.007");
        }
        fall_power (passive_1x2) {
          values ("0.008, 0.009");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (passive_1x2) {
          values ("0.002, 0.003");
        }
        fall_power (passive_1x2) {
          values ("0.004, 0.005");
        }
      }
    }
  }
}
