/************************************************************************

 verilog_kit_style.lib   flip-flop case in the kit's layout, in ps

************************************************************************/

library (case_kit_style) {
  comment : "case for tests/verilog.test";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ps";
  voltage_unit : "1V";
  operating_conditions (case_kit_style) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (TIMING_DELAY_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 150");
    index_2 ("0.001, 0.02, 0.1");
  }
  lu_table_template (CONSTRAINT_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("20, 150, 600");
    index_2 ("20, 300");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("20, 300");
  }
  cell (case_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x3) {
          values ( \
            "31.7702, 52.4416, 137.093", \
            "47.6125, 70.9431, 155.388" \
          );
        }
        cell_fall (TIMING_DELAY_2x3) {
          values ( \
            "25.3387, 41.8892, 104.427", \
            "39.2846, 57.1573, 121.865" \
          );
        }
      }
    }
  }
  cell (mav_cbff_1) {
    area : 12.7008;
    cell_footprint : "cbff";
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x3) {
          values ( \
            "81.2345, 104.871, 186.652", \
            "96.5173, 121.338, 203.906" \
          );
        }
        rise_transition (TIMING_DELAY_2x3) {
          values ( \
            "17.4408, 49.2261, 183.507", \
            "24.9136, 53.0872, 185.114" \
          );
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("20, \
                    150");
          index_2 ("0.001, 0.02, 0.1");
          values ( \
            "93.8761, 118.442, 214.093", \
            "110.675, 136.207, 232.518" \
          );
        }
        fall_transition (TIMING_DELAY_2x3) {
          values ( \
            "15.0713, 38.6529, 141.718", \
            "21.5504, 42.3317, 143.259" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("20, 300");
          values ("64.1187, 95.3302");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x2) {
          index_1 ("20, 150, 600");
          index_2 ("20, 300");
          values ( \
            "71.4526, 52.9137", \
            "88.1904, 69.3358", \
            "121.772, 102.645" \
          );
        }
        fall_constraint (CONSTRAINT_3x2) {
          index_1 ("20, 150, 600");
          index_2 ("20, 300");
          values ( \
            "58.3317, 40.2866", \
            "74.9821, 56.7043", \
            "109.353, 90.4411" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x2) {
          index_1 ("20, 150, 600");
          index_2 ("20, 300");
          values ( \
            "-12.6693, 9.87154", \
            "-41.3482, -18.9026", \
            "-89.5517, -66.0843" \
          );
        }
        fall_constraint (CONSTRAINT_3x2) {
          index_1 ("20, 150, 600");
          index_2 ("20, 300");
          values ( \
            "-27.0954, -4.37712", \
            "-58.8236, -35.6615", \
            "-108.192, -84.9407" \
          );
        }
      }
    }
  }
}
