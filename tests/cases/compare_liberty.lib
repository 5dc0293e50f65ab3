/* ------------------------------------------------------------------
   compare_liberty.lib   first and slowest grid points for the comparison bench
   ------------------------------------------------------------------ */
library (mavote_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.5, 2.5074");
    index_2 ("0.0186, 0.5, 2.5074");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.3");
  }
  cell (mav_cbff_1) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("0.125, 0.245, 0.131667", "0.075, 0.17, 0.171667", "0.085, 0.15, 0.17");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("0.071875, 0.181875, 1.72833", "0.391875, 0.366875, 1.26333", "0.89, 0.7, 1.28333");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ("-0.00625, -0.06125, 1.65333", "0.31375, 0.09375, 0.998333", "0.8125, 0.5175, 1.39833");
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ("0.053125, -0.036875, 0.562292", "0.248125, 0.143125, 0.457292", "0.400625, 0.305625, 0.497292");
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
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.0923665, 0.939184", "0.120832, 0.968773");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.219754, 0.894448", "0.248812, 0.92489");
        }
      }
    }
  }
}
