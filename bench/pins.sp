* ankerbit pin driver

* Kit buffer with rounded input
* Copy the kit's sg13g2_buf_1 under a bench name, so it never clashes with the kit cell that the
* sequencer's gate netlist defines too. Feed it 1 ns ramps centred on the edge time, and give
* VPIN its own source, so the buffers' current stays out of the measured VDD current.
.subckt ankerbit_pin A X VPIN VSS
RIN A ain 10k    $ rounds the ramp's corners (design notes: convergence at the pin ramps)
CIN ain VSS 40f  $ 20 fF stopped the macro at fast_hot (design notes: the pin's rounding capacitance)
XN0 net1 ain VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1  $ kit buf_1, first stage
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1  $ kit buf_1, output pull-down
XP1 X net1 VPIN VPIN sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1  $ kit buf_1, output pull-up
XP0 net1 ain VPIN VPIN sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1  $ kit buf_1, first stage
.ends ankerbit_pin

* Kit buffer on the bare ramp
* Only pdcur uses it, since there the rounding node itself stopped the run (design notes:
* convergence at the pin ramps).
.subckt ankerbit_pin_bare A X VPIN VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1  $ kit buf_1, first stage
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1  $ kit buf_1, output pull-down
XP1 X net1 VPIN VPIN sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1  $ kit buf_1, output pull-up
XP0 net1 A VPIN VPIN sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1  $ kit buf_1, first stage
.ends ankerbit_pin_bare
