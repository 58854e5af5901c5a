/* the small test library whose constraint tables name a template it does not define */
library (compare_cases) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  lu_table_template (OTHER_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 40.0;
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.150, 0.220, 0.260", \
            "0.190, 0.250, 0.300" \
          );
        }
        rise_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.020, 0.100, 0.160", \
            "0.021, 0.101, 0.161" \
          );
        }
        cell_fall (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.140, 0.210, 0.240", \
            "0.180, 0.240, 0.280" \
          );
        }
        fall_transition (TIMING_DELAY_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.015, 0.080, 0.120", \
            "0.016, 0.081, 0.121" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.060, -0.005, 0.027", \
            "-0.190, -0.140, -0.100" \
          );
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.035, 0.070, 0.130", \
            "-0.190, -0.090, -0.025" \
          );
        }
      }
    }
  }
}
