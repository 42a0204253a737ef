/* Pin directions of the cells that the small netlist uses */
library ("small") {
  cell ("sky130_fd_sc_hd__nand2_1") {
    pg_pin ("VGND") { pg_type : "primary_ground"; }
    pin ("A") { capacitance : 0.0024; direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      timing () { related_pin : "A"; }
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    pin ("CLK") { direction : "input"; clock : "true"; }
    pin ("D") { direction : "input"; }
    pin ("RESET_B") { direction : "input"; }
    pin ("Q") { direction : "output"; }
    pin ("Q_N") { direction : "output"; }
  }
}
