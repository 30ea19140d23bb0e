/* A library cut short inside a cell, with one attribute missing its value. */
library ("tundra_garbled") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__xnor2_1") {
    area : ;
    pin ("A") {
      direction : input;
      capacitance : 0.0045;
    }
    pin ("Y") {
      direction : output;
      function : "(!A&!B) | (A&B)"
