## Notes on the differences beyond 15 %

Written by hand from the tables above (char/validation_notes.md); the numbers they quote are
in the generated tables.

1. **Output transitions of buf_4 and clkbuf_8 (ours up to +28-30 % at small loads, +12 % at
   the largest; means +15 % buf_4, +8-10 % clkbuf_8).**  The diagnosis table shows the cause at
   all but the smallest loads: the same buf_4 extracted without resistance lands within a few %
   of the kit (0.1546 vs 0.1561 ns rise at 0.054 pF, 1.4843 vs 1.5124 ns at 0.56 pF), while the
   R+C netlist is 14-16 % slower.  The kit's tables behave like a capacitance-only extraction;
   ours keep the resistance of li1/met1/poly (see tool-facts: R+C was 13-58 % slower in
   transition).  We keep R+C on purpose.  At the smallest loads (0.5-5 fF) the C-only netlist
   is within 0-15 % of the kit (up to 3 ps): there the edge is set by the cell's own output node
   capacitance, which differs between Magic's extraction (every coupling capacitance to the
   rails kept, cthresh 0) and whatever extraction the kit used.  (Until the bench's time step
   was bounded by the load, a 20 ps step made these transitions 2-8 % higher still: char/bench.tcl
   point_tran.)

2. **buf_16 at 5 pF (ours 14-18 % faster: delay and transition).**  Not explained.  Leaving
   out the resistance would make ours faster still, so the extraction's R is not the cause;
   the same bench agrees with the kit within 3 % at clkbuf_8's largest load (0.91 pF) and
   within 13 % at buf_4's.  Our buf_16 drives 5 pF with 0.42 ns/pF fall transition against
   the kit's 0.51 ns/pF.  A difference in model version or in how the kit's run loaded the
   cell's supplies would produce this; we have not measured either.

3. **buf_16 cell_rise at the slowest input (5 ns slew): +0.07 ns while the kit's is about
   0.**  At a 5 ns ramp the delay is the time between 50 % of the input and the cell's
   switching point; 0.077 ns is 1.5 % of the ramp (a 27 mV shift of the switching point).
   The percentages at those points are large only because the kit's values are near zero.

4. **Leakage (ours up to 3-4x at !A).**  At !A (output low, the big PMOS off) the bench's
   current is almost all from VPB, the n-well: for buf_4, 6.0 pA of 6.2 pA (the reverse
   leakage of the off PMOS drains into the well), VPWR 0.16 pA.  The kit's value (3.1 pA
   equivalent) lies between VPWR alone and VPWR + VPB; we count every supply, wells
   included.  These are femtowatt-to-picowatt figures, of no weight in a design.

5. **Internal energy at the largest load (ours +7 to +35 %).**  Ours stays flat over load, as an
   internal energy should (buf_16: 0.211, 0.209, 0.210 pJ per cycle at 0.5 fF, 50 fF, 5 pF);
   the kit's falls at its largest load (0.214 to 0.155 pJ for buf_16), where it is what is
   left of 16.4 pJ drawn from the supply after C V^2.  Our bench takes the load's share as
   C x VDD x the output's measured swing and the leakage from an operating point
   (char/README.md), so a 5 pF edge not yet settled to the last mV does not move it.  At small
   and medium loads ours is within 1-10 % of the kit.
