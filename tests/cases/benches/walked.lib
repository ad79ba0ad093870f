/* walked.lib: test Liberty of tests/test_walked_state.tcl, with timing groups the bench must tell apart */
library (walked) {
  cell (vusa_fa_mirror_1) {
    pin (S) {
      direction : output;
      timing () {
        related_pin : "B";
        when : "B&!CI";
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.711, 0.7" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.611, 0.6" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B&!CI";
        cell_rise (TIMING_DELAY_7x7) {
          values ( \
            "0.511, 0.5" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.311, 0.3" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.0411, 0.04" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B&!CI";
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.211, 0.2" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.111, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.911, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.811, 0.8, 0.8" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!CI";
        fall_power (PASSIVE_7) {
          values ( \
            "0.0022, 0.002" \
          );
        }
      }
    }
    pin (CO) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B&!CI";
        cell_fall (TIMING_DELAY_7x7) {
          values ( \
            "0.0111, 0.01" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          values ( \
            "0.0011, 0.001" \
          );
        }
      }
    }
  }
}
