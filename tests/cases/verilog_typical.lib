/* ------------------------------------------------------------------
   verilog_typical.lib   flip-flop case in the characteriser's layout
   ------------------------------------------------------------------ */
library (mavote_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (mavote_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : mavote_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05, 0.2");
  }
  lu_table_template (CONSTRAINT_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.3");
    index_2 ("0.02, 0.1, 0.5");
  }
  cell (mav_cbff_1) {
    area : 12.7008;
    cell_leakage_power : 301.25;
    leakage_power () {
      value : 298.5;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 304;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.00213;
    }
    pin (D) {
      direction : input;
      nextstate_type : "data";
      capacitance : 0.00158;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.3");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "-0.03318, -0.01247, 0.04561", \
            "-0.09632, -0.07155, -0.01843" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.3");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "-0.01796, 0.00512, 0.06627", \
            "-0.05834, -0.03361, 0.02059" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.3");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.08457, 0.06829, 0.01394", \
            "0.15273, 0.13618, 0.08242" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.02, 0.3");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.10612, 0.08975, 0.03541", \
            "0.19338, 0.17726, 0.12285" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x4) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
            "0.14163, 0.17529, 0.30214, 0.77788", \
            "0.16371, 0.19852, 0.32647, 0.80119", \
            "0.25214, 0.29078, 0.42566, 0.89941" \
          );
        }
        rise_transition (TIMING_DELAY_3x4) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
            "0.02871, 0.06334, 0.21958, 0.81402", \
            "0.03125, 0.06592, 0.22107, 0.81576", \
            "0.04683, 0.07911, 0.22849, 0.82013" \
          );
        }
        cell_fall (TIMING_DELAY_3x4) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
            "0.12736, 0.15218, 0.24187, 0.58433", \
            "0.14519, 0.17102, 0.26105, 0.60376", \
            "0.22307, 0.25491, 0.34886, 0.69052" \
          );
        }
        fall_transition (TIMING_DELAY_3x4) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05, 0.2");
          values ( \
            "0.02244, 0.04617, 0.15329, 0.55807", \
            "0.02519, 0.04838, 0.15476, 0.55964", \
            "0.03902, 0.05946, 0.16213, 0.56381" \
          );
        }
      }
    }
  }
}
