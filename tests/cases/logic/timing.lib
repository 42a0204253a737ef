/* Pin capacitance and timing of the cells that the co-simulation case uses, constant tables */
library ("timing") {
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    pin ("CLK") { capacitance : 0.0020; clock : "true"; direction : "input"; }
    pin ("D") { capacitance : 0.0019; direction : "input"; }
    pin ("RESET_B") { capacitance : 0.0035; direction : "input"; }
    pin ("Q_N") { direction : "output"; }
    pin ("Q") {
      direction : "output";
      timing () {
        related_pin : "CLK";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.3, 0.3", \
            "0.3, 0.3");
        }
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.36, 0.36", \
            "0.36, 0.36");
        }
        rise_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.02, 0.02", \
            "0.02, 0.02");
        }
        fall_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "clear";
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.4, 0.4", \
            "0.4, 0.4");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    pin ("A") { capacitance : 0.0024; direction : "input"; }
    pin ("B") { capacitance : 0.0023; direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.05, 0.05", \
            "0.05, 0.05");
        }
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.04, 0.04", \
            "0.04, 0.04");
        }
        rise_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.06, 0.06", \
            "0.06, 0.06");
        }
        fall_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.07, 0.07", \
            "0.07, 0.07");
        }
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.06, 0.06", \
            "0.06, 0.06");
        }
        rise_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.08, 0.08", \
            "0.08, 0.08");
        }
        fall_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.05, 0.05", \
            "0.05, 0.05");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__or2_2") {
    pin ("A") { capacitance : 0.0015; direction : "input"; }
    pin ("B") { capacitance : 0.0015; direction : "input"; }
    pin ("X") {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.1, 0.1", \
            "0.1, 0.1");
        }
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.12, 0.12", \
            "0.12, 0.12");
        }
        rise_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.04, 0.04", \
            "0.04, 0.04");
        }
        fall_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.1, 0.1", \
            "0.1, 0.1");
        }
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.12, 0.12", \
            "0.12, 0.12");
        }
        rise_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.04, 0.04", \
            "0.04, 0.04");
        }
        fall_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    pin ("A") { capacitance : 0.0024; direction : "input"; }
    pin ("X") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.2, 0.2", \
            "0.2, 0.2");
        }
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.12, 0.12", \
            "0.12, 0.12");
        }
        rise_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.04, 0.04", \
            "0.04, 0.04");
        }
        fall_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dlclkp_1") {
    pin ("CLK") { capacitance : 0.0018; direction : "input"; }
    pin ("GATE") { capacitance : 0.0017; direction : "input"; }
    pin ("GCLK") {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : "positive_unate";
        cell_rise ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.15, 0.15", \
            "0.15, 0.15");
        }
        cell_fall ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.17, 0.17", \
            "0.17, 0.17");
        }
        rise_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.04, 0.04", \
            "0.04, 0.04");
        }
        fall_transition ("del_2_2") {
          index_1("0.01, 0.5");
          index_2("0.001, 0.1");
          values("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
    }
  }
}
