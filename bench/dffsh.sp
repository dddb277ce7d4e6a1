ankerbit dffsh bench
.include $ROOT/spice/ankerbit_dff.spice
.include $ROOT/spice/ankerbit_decoder.spice
.include $ROOT/spice/ankerbit_wdrv.spice
.include $ROOT/bench/pins.sp

* CK pins of seventeen registers
* CE, WE and D1..D15 hold D = 0, so the clock devices' channels end on nodes at VDDP.
.subckt dffsh_ckload CK VDDP VSS
XCB1N ckb CK  VSS  VSS  sg13_lv_nmos w=0.45u l=0.13u m=17
XCB1P ckb CK  VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=17
XCB2N ckd ckb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u m=17
XCB2P ckd ckb VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u m=17
XM2N  VDDP ckb VDDP VSS  sg13_lv_nmos w=0.30u l=0.13u m=17
XMK2P VDDP ckb VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=17
XS2P  VDDP ckb VDDP VDDP sg13_lv_pmos w=1.80u l=0.13u m=17
XSK2N VDDP ckb VDDP VSS  sg13_lv_nmos w=0.15u l=0.13u m=17
XM2P  VDDP ckd VDDP VDDP sg13_lv_pmos w=0.45u l=0.13u m=17
XMK2N VDDP ckd VDDP VSS  sg13_lv_nmos w=0.15u l=0.13u m=17
XSK2P VDDP ckd VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u m=17
XS2N  VDDP CK  VDDP VSS  sg13_lv_nmos w=0.60u l=0.13u m=17
.ends dffsh_ckload

* Supplies
* CLAMP resets every register for the first 2 ns.
VVDD  vdd  0 {vdd}
VVDDP vddp 0 {vdd-0.05}
VPIN  vpin 0 {vdd}
VVSS  vss  0 0
VCLAMP clamp 0 pwl(0 {vdd} 2n {vdd} 2.5n 0)

* Pins
* CLK rises at 10 and 30 ns, and the rise at 30 ns is the edge under test. The control section
* moves the two D sources by alter.
VCLK clk_s 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
VD0 d0_s 0 pwl(0 0 20n 0 21n 0)
VD1 d1_s 0 pwl(0 0 20n 0 21n 0)
XPCK clk_s clk vpin vss ankerbit_pin
XPD0 d0_s d0 vpin vss ankerbit_pin
XPD1 d1_s d1 vpin vss ankerbit_pin
CWCLK clk vss 4f  $ ~20 um to the PCLK gate
CWD0 d0  vss 2f  $ ~10 um
CWD1 d1  vss 2f

* Periphery clock gate, EN = 1
XPCLK pclk clk vdd vdd vss sg13g2_and2_1
CWPCLK pclk vss 27f  $ ~110 um of PCLK wire and the control block's clock input

* Data register and A0 register under test
XRD0 d0 pclk q0 clamp vddp vss ankerbit_dff
XRA0 d1 pclk q1 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA1 vss pclk aq1 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA2 vss pclk aq2 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRA3 vss pclk aq3 clamp vddp vss ankerbit_dff wck=0.90u wsn=1.20u
XRDUM pclk vddp vss dffsh_ckload

* Data register's load, an idle write driver
XWD q0 vss wbl wblb vddp vss ankerbit_wdrv
CWBL  wbl  vss 13f
CWBLB wblb vss 13f

* Address registers' load
CWAQ0 q1 vss 4f
CWAQ1 aq1 vss 4f
CWAQ2 aq2 vss 4f
CWAQ3 aq3 vss 4f
XDEC aq3 aq2 aq1 q1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 vddp vss ankerbit_decoder
* SEL loads, two NAND2 inputs and ~10 um each
CSL0 sel0 vss 4.5f
CSL1 sel1 vss 4.5f
CSL2 sel2 vss 4.5f
CSL3 sel3 vss 4.5f
CSL4 sel4 vss 4.5f
CSL5 sel5 vss 4.5f
CSL6 sel6 vss 4.5f
CSL7 sel7 vss 4.5f
CSL8 sel8 vss 4.5f
CSL9 sel9 vss 4.5f
CSL10 sel10 vss 4.5f
CSL11 sel11 vss 4.5f
CSL12 sel12 vss 4.5f
CSL13 sel13 vss 4.5f
CSL14 sel14 vss 4.5f
CSL15 sel15 vss 4.5f

.option method=gear cshunt=1e-16 klu
.save v(vdd) v(vddp) v(clk) v(d0) v(d1) v(q0) v(q1)

.control
* Supply levels
* Keep the state in control variables, since every plot sees them, and move the D sources by
* alter, so the kit's models are read once. The 0.05 ns step is set by the tens of ps that the
* figures resolve, not by convergence. Register 0 is the data register and register 1 the
* address register.
op
let tmp = v(vdd)
set vdd = "$&tmp"
let tmp = v(vdd)/2
set vh = "$&tmp"
let tmp = v(vddp)/2
set vq = "$&tmp"

* Reference CLK-to-Q at a 10 ns setup
foreach dir 0 1
  if $dir = 0
    alter @vd0[pwl] = [ 0 0 20n 0 21n $vdd ]
    alter @vd1[pwl] = [ 0 0 20n 0 21n $vdd ]
  else
    alter @vd0[pwl] = [ 0 $vdd 20n $vdd 21n 0 ]
    alter @vd1[pwl] = [ 0 $vdd 20n $vdd 21n 0 ]
  end
  tran 0.01n 40n 0 0.05n
  foreach r 0 1
    if $dir = 0
      meas tran tcq trig v(clk) val=$vh rise=2 targ v(q$r) val=$vq rise=1
    else
      meas tran tcq trig v(clk) val=$vh rise=2 targ v(q$r) val=$vq fall=1
    end
    let tmp = tcq
    if $r = 0
      set pre = data
      if $dir = 0
        set ref_00 = "$&tmp"
      else
        set ref_01 = "$&tmp"
      end
    else
      set pre = addr
      if $dir = 0
        set ref_10 = "$&tmp"
      else
        set ref_11 = "$&tmp"
      end
    end
    let tmp = tcq*1e9
    echo -n "$pre"
    if $dir = 0
      echo "_tcq_rise_ns = $&tmp"
    else
      echo "_tcq_fall_ns = $&tmp"
    end
  end
end

* Bisections
* Kind 0 is setup, where Q must take the new value within 10 % of the reference CLK-to-Q. Kind
* 1 is hold, where Q must keep the old value until 39 ns. The offset x runs over -3 to 5 ns,
* where hi must pass and lo must fail.
foreach kind 0 1
  foreach dir 0 1
    set lo_0 = -3e-9
    set hi_0 = 5e-9
    set bad_0 = 0
    set lo_1 = -3e-9
    set hi_1 = 5e-9
    set bad_1 = 0
    foreach k 0 1 2 3 4 5 6 7 8 9

      * Set both D sources
      foreach r 0 1
        if $r = 0
          set lo = $lo_0
          set hi = $hi_0
        else
          set lo = $lo_1
          set hi = $hi_1
        end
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
        if $r = 0
          set x_0 = $x
          if $dir = 0
            alter @vd0[pwl] = [ 0 0 $te 0 $te1 $vdd ]
          else
            alter @vd0[pwl] = [ 0 $vdd $te $vdd $te1 0 ]
          end
        else
          set x_1 = $x
          if $dir = 0
            alter @vd1[pwl] = [ 0 0 $te 0 $te1 $vdd ]
          else
            alter @vd1[pwl] = [ 0 $vdd $te $vdd $te1 0 ]
          end
        end
      end
      tran 0.01n 40n 0 0.05n

      * Judge each register and move its bracket
      foreach r 0 1
        if $r = 0
          set lo = $lo_0
          set hi = $hi_0
          set bad = $bad_0
          set x = $x_0
          set ref0 = $ref_00
          set ref1 = $ref_01
        else
          set lo = $lo_1
          set hi = $hi_1
          set bad = $bad_1
          set x = $x_1
          set ref0 = $ref_10
          set ref1 = $ref_11
        end
        set ok = 0
        if $kind = 0
          meas tran qv find v(q$r) at=39n
          if $dir = 0
            if qv > $vq
              meas tran tcq trig v(clk) val=$vh rise=2 targ v(q$r) val=$vq rise=1
              if tcq <= 1.1*$ref0
                set ok = 1
              end
            end
          else
            if qv < $vq
              meas tran tcq trig v(clk) val=$vh rise=2 targ v(q$r) val=$vq fall=1
              if tcq <= 1.1*$ref1
                set ok = 1
              end
            end
          end
        else
          meas tran qmax max v(q$r) from=30n to=39n
          meas tran qmin min v(q$r) from=30n to=39n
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
        if $r = 0
          set lo_0 = $lo
          set hi_0 = $hi
          set bad_0 = $bad
        else
          set lo_1 = $lo
          set hi_1 = $hi
          set bad_1 = $bad
        end
      end
    end

    * Rerun the last passing points and take the offsets at the pins
    foreach r 0 1
      if $r = 0
        set hi = $hi_0
      else
        set hi = $hi_1
      end
      if $kind = 0
        let te = 30e-9 - $hi
      else
        let te = 30e-9 + $hi
      end
      let te1 = te + 1e-9
      set te = "$&te"
      set te1 = "$&te1"
      if $r = 0
        if $dir = 0
          alter @vd0[pwl] = [ 0 0 $te 0 $te1 $vdd ]
        else
          alter @vd0[pwl] = [ 0 $vdd $te $vdd $te1 0 ]
        end
      else
        if $dir = 0
          alter @vd1[pwl] = [ 0 0 $te 0 $te1 $vdd ]
        else
          alter @vd1[pwl] = [ 0 $vdd $te $vdd $te1 0 ]
        end
      end
    end
    tran 0.01n 40n 0 0.05n
    meas tran tcp when v(clk)=$vh rise=2
    foreach r 0 1
      if $r = 0
        set pre = data
        set bad = $bad_0
      else
        set pre = addr
        set bad = $bad_1
      end
      meas tran tdp when v(d$r)=$vh cross=1
      if $kind = 0
        let off = (tcp - tdp)*1e9
      else
        let off = (tdp - tcp)*1e9
      end
      if $bad = 0
        echo -n "$pre"
        if $kind = 0
          if $dir = 0
            echo "_setup_rise_ns = $&off"
          else
            echo "_setup_fall_ns = $&off"
          end
        else
          if $dir = 0
            echo "_hold_rise_ns = $&off"
          else
            echo "_hold_fall_ns = $&off"
          end
        end
      else
        echo "dffsh: $pre register, kind $kind: bracket not found for direction $dir"
      end
    end
  end
end
rusage time
.endc
.end
