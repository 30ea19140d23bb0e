(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "tundra_sdf_tiny")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "tundra_sdf_tiny")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a late/A (0.000000::0.000000))
    (INTERCONNECT b late/B (0.000000::0.000000))
    (INTERCONNECT c early/B (0.000000::0.000000))
    (INTERCONNECT early/Y y (0.000000::0.000000))
    (INTERCONNECT late/Y early/A (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor2_1")
  (INSTANCE early)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.089700::0.090251) (0.055730::0.056876))
    (IOPATH A Y (0.061422::0.062582) (0.051122::0.051632))
    (COND B == 1'b0
     (IOPATH A Y (0.089700::0.090251) (0.055730::0.056876)))
    (COND B == 1'b1
     (IOPATH A Y (0.061422::0.062582) (0.051122::0.051632)))
    (IOPATH B Y (0.089667::0.089667) (0.056111::0.056111))
    (IOPATH B Y (0.059500::0.059500) (0.050944::0.050944))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor2_1")
  (INSTANCE late)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.062800::0.062800) (0.038556::0.038556))
    (IOPATH A Y (0.042867::0.042867) (0.035556::0.035556))
    (COND B == 1'b0
     (IOPATH A Y (0.062800::0.062800) (0.038556::0.038556)))
    (COND B == 1'b1
     (IOPATH A Y (0.042867::0.042867) (0.035556::0.035556)))
    (IOPATH B Y (0.059400::0.059400) (0.036556::0.036556))
    (IOPATH B Y (0.039333::0.039333) (0.032222::0.032222))
   )
  )
 )
)
