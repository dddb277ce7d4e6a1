* ankerbit bench pin driver (review R2): every bench input pin, CLK included, is driven the way
* the chip drives it, by a kit buffer on an always-on supply, never by an ideal source.
* ankerbit_pin is the kit's sg13g2_buf_1 (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice),
* its four devices copied unchanged, under a bench name so that it never clashes with a kit cell
* that a gate netlist (the sequencer's) defines too.
* Use, in every bench alike:
*   - the ideal source feeds the buffer's input A with 1 ns edges (0 to 100 %), centred on the
*     nominal edge time, so the pin's own edge and source impedance are the buffer's;
*   - the buffers' supply VPIN is its own source at {vdd} (VPIN vpin 0 {vdd}), so their current
*     stays out of the macro's measured VDD current;
*   - X drives the pin net that the block sees.
* The ideal source's 1 ns ramp reaches the buffer through 10 kOhm into 40 fF (0.4 ns): the ramp's
* corners are rounded, as a real driver's are. Without it every bench stopped now and then on
* 'timestep too small' at the CLK buffer's first stage (net1) at a ramp corner, at any largest
* step down to 0.5 ns; with it the seqpd bench ran at every corner with a 5 ns largest step
* (design notes: convergence at the pin ramps). The pin itself sees the buffer's own edge.
* 20 fF stopped the macro at fast_hot (2300.35 ns) and the column's fast_hot sample 3 (100.7 ns),
* each at the CLK pin's rounding node 0.35 ns into a CLK edge; with 40 fF both ran through, the
* cause not traced (design notes: the pin's rounding capacitance).
* Ports: A X VPIN VSS
.subckt ankerbit_pin A X VPIN VSS
RIN A ain 10k    $ source resistance of the stimulus, with CIN rounds the ramp's corners
CIN ain VSS 40f  $ 0.4 ns time constant against the 1 ns ramp
XN0 net1 ain VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1  $ kit buf_1, first stage
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1  $ kit buf_1, output pull-down
XP1 X net1 VPIN VPIN sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1  $ kit buf_1, output pull-up
XP0 net1 ain VPIN VPIN sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1  $ kit buf_1, first stage
.ends ankerbit_pin

* ankerbit_pin_bare: the same kit buf_1 fed by the bare ramp, without the rounding RC. Used by
* the pdcur deck alone: there the rounding node itself stopped the run ('timestep too small' at
* xpclk.ain, 204 ns at a 5 ns largest step and 4.3 ns at 1 ns, typ 0.8 V), while the bare buffer
* ran the whole 6 us (design notes: convergence at the pin ramps). In pdcur only CLK moves.
.subckt ankerbit_pin_bare A X VPIN VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1  $ kit buf_1, first stage
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1  $ kit buf_1, output pull-down
XP1 X net1 VPIN VPIN sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1  $ kit buf_1, output pull-up
XP0 net1 A VPIN VPIN sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1  $ kit buf_1, first stage
.ends ankerbit_pin_bare
