ankerbit dffsh bench: setup and hold window of the input register at the macro's pins (DR-4)
* One ankerbit_dff on the periphery supply VDDP = {vdd} - 50 mV (header drop, DR-11), clocked as
* in the macro: the CLK pin through the sequencer's PCLK gate (kit and2_1 on VDD, EN = 1), which
* also drives 21 more registers (as the macro's 22) and the control block's clock input.
* CLK and D reach their pins through kit buffers (sg13g2_buf_2 on VDD) fed by 1 ns edges (R2).
* Every time is taken at the pins: setup and hold are D pin to CLK pin, both through VDD/2.
* Timeline: CLAMP resets every register (Q = 0) for 2 ns; CLK rises at 10 ns (loads the old
* value), falls at 20 ns and rises at 30 ns (the edge under test); Q is judged at 39 ns.
* Four bisections (ten runs each: the two bracket ends, then eight halvings, 31 ps
* resolution over -3 to 5 ns):
*   setup_rise_ns / setup_fall_ns: least D-before-CLK offset at which Q takes the new value
*     (D rising 0 -> 1 / falling 1 -> 0) with CLK-to-Q no more than 10 % above its value at a
*     10 ns setup;
*   hold_rise_ns / hold_fall_ns: least CLK-to-D offset (D changing after the edge) at which Q
*     keeps the old value and never crosses VDDP/2 before 39 ns.
* The window a user must keep is setup = max of the two setups, hold = max of the two holds.
* bench/dffsh_post.py checks that every figure was printed and adds cpu_s.
.include $ROOT/spice/ankerbit_dff.spice
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VVSS  vss  0 0
VCLAMP clamp 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)
VCLK clk_s 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
XBCLK clk clk_s vdd vss sg13g2_buf_2
* D: d0 until te, then its complement, 1 ns edge
VD d_s 0 pwl(0 0 20n 0 21n 0)  $ set for each run by alter in the control section
XBD d d_s vdd vss sg13g2_buf_2
XPCLK pclk clk vdd vdd vss sg13g2_and2_1
XDUT d pclk q clamp vddp vss ankerbit_dff
CQ q vss 5f  $ decoder or write-driver input and its wire
* the other 21 registers on PCLK (their D held low) and the control block's clock input
XL0 vss pclk ql0 clamp vddp vss ankerbit_dff
XL1 vss pclk ql1 clamp vddp vss ankerbit_dff
XL2 vss pclk ql2 clamp vddp vss ankerbit_dff
XL3 vss pclk ql3 clamp vddp vss ankerbit_dff
XL4 vss pclk ql4 clamp vddp vss ankerbit_dff
XL5 vss pclk ql5 clamp vddp vss ankerbit_dff
XL6 vss pclk ql6 clamp vddp vss ankerbit_dff
XL7 vss pclk ql7 clamp vddp vss ankerbit_dff
XL8 vss pclk ql8 clamp vddp vss ankerbit_dff
XL9 vss pclk ql9 clamp vddp vss ankerbit_dff
XL10 vss pclk ql10 clamp vddp vss ankerbit_dff
XL11 vss pclk ql11 clamp vddp vss ankerbit_dff
XL12 vss pclk ql12 clamp vddp vss ankerbit_dff
XL13 vss pclk ql13 clamp vddp vss ankerbit_dff
XL14 vss pclk ql14 clamp vddp vss ankerbit_dff
XL15 vss pclk ql15 clamp vddp vss ankerbit_dff
XL16 vss pclk ql16 clamp vddp vss ankerbit_dff
XL17 vss pclk ql17 clamp vddp vss ankerbit_dff
XL18 vss pclk ql18 clamp vddp vss ankerbit_dff
XL19 vss pclk ql19 clamp vddp vss ankerbit_dff
XL20 vss pclk ql20 clamp vddp vss ankerbit_dff
CPCLK pclk vss 15f  $ control block's clock input (~5 fF) and ~60 um of PCLK wire (~10 fF)
* KLU: 12 % less analysis time than Sparse 1.3 at typ, the same setup and hold
.option method=gear cshunt=1e-16 klu
.control
* State lives in control variables (set), which every plot sees; each run sets the D source by
* alter (no reset, so the kit's models are read once). Largest step 0.05 ns: the figures are
* offsets of tens of ps, so the step is bounded by the resolution wanted, not by convergence.
op
let vv = v(vdd)
let vpp = v(vddp)
set vdd = "$&vv"
set vp = "$&vpp"
let tmp = $vdd/2
set vh = "$&tmp"
let tmp = $vp/2
set vq = "$&tmp"
* ---- reference CLK-to-Q at a 10 ns setup, D rising (dir 0) and falling (dir 1)
foreach dir 0 1
  if $dir = 0
    alter @vd[pwl] = [ 0 0 20n 0 21n $vdd ]
  else
    alter @vd[pwl] = [ 0 $vdd 20n $vdd 21n 0 ]
  end
  tran 0.01n 40n 0 0.05n
  if $dir = 0
    meas tran tcq trig v(clk) val=$vh rise=2 targ v(q) val=$vq rise=1
    let tmp = tcq
    set ref0 = "$&tmp"
  else
    meas tran tcq trig v(clk) val=$vh rise=2 targ v(q) val=$vq fall=1
    let tmp = tcq
    set ref1 = "$&tmp"
  end
end
let tmp = $ref0*1e9
echo "tcq_rise_ns = $&tmp"
let tmp = $ref1*1e9
echo "tcq_fall_ns = $&tmp"
* ---- bisections: kind 0 = setup (D changes x before the edge at 30 ns, Q must take the new value
* with CLK-to-Q within 10 % of the reference) and kind 1 = hold (D changes x after it, Q must keep the
* old value and never cross VDDP/2); x in [-3 ns, 5 ns]: hi must pass, lo must fail
foreach kind 0 1
  foreach dir 0 1
    set lo = -3e-9
    set hi = 5e-9
    set bad = 0
    foreach k 0 1 2 3 4 5 6 7 8 9
      if $k = 0
        set x = $hi
      else
        if $k = 1
          set x = $lo
        else
          let tmp = ($lo + $hi)/2
          set x = "$&tmp"
        end
      end
      if $kind = 0
        let te = 30e-9 - $x
      else
        let te = 30e-9 + $x
      end
      let te1 = te + 1e-9
      set te = "$&te"
      set te1 = "$&te1"
      if $dir = 0
        alter @vd[pwl] = [ 0 0 $te 0 $te1 $vdd ]
      else
        alter @vd[pwl] = [ 0 $vdd $te $vdd $te1 0 ]
      end
      tran 0.01n 40n 0 0.05n
      set ok = 0
      if $kind = 0
        meas tran qv find v(q) at=39n
        if $dir = 0
          if qv > $vq
            meas tran tcq trig v(clk) val=$vh rise=2 targ v(q) val=$vq rise=1
            if tcq <= 1.1*$ref0
              set ok = 1
            end
          end
        else
          if qv < $vq
            meas tran tcq trig v(clk) val=$vh rise=2 targ v(q) val=$vq fall=1
            if tcq <= 1.1*$ref1
              set ok = 1
            end
          end
        end
      else
        meas tran qmax max v(q) from=30n to=39n
        meas tran qmin min v(q) from=30n to=39n
        if $dir = 0
          if qmax < $vq
            set ok = 1
          end
        else
          if qmin > $vq
            set ok = 1
          end
        end
      end
      if $k = 0
        if $ok = 0
          set bad = 1
        end
      else
        if $k = 1
          if $ok = 1
            set bad = 1
          end
        else
          if $ok = 1
            set hi = $x
          else
            set lo = $x
          end
        end
      end
    end
    * rerun the last passing point and take the offset actually seen at the pins
    if $kind = 0
      let te = 30e-9 - $hi
    else
      let te = 30e-9 + $hi
    end
    let te1 = te + 1e-9
    set te = "$&te"
    set te1 = "$&te1"
    if $dir = 0
      alter @vd[pwl] = [ 0 0 $te 0 $te1 $vdd ]
    else
      alter @vd[pwl] = [ 0 $vdd $te $vdd $te1 0 ]
    end
    tran 0.01n 40n 0 0.05n
    meas tran tdp when v(d)=$vh cross=1
    meas tran tcp when v(clk)=$vh rise=2
    if $kind = 0
      let off = (tcp - tdp)*1e9
    else
      let off = (tdp - tcp)*1e9
    end
    if $bad = 0
      if $kind = 0
        if $dir = 0
          echo "setup_rise_ns = $&off"
        else
          echo "setup_fall_ns = $&off"
        end
      else
        if $dir = 0
          echo "hold_rise_ns = $&off"
        else
          echo "hold_fall_ns = $&off"
        end
      end
    else
      echo "dffsh: $kind bracket not found for direction $dir"
    end
  end
end
rusage time
.endc
.end
