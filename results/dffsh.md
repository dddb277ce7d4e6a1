# Register setup and hold at the macro's pins (make dffsh)

Output of `signoff sim signoff/ankerbit.toml dffsh --corner slow_cold,fast_hot` (the command of make dffsh), run on 2026-12-24 at about 04:05 UTC on the working tree of this round, with bench/dffsh.sp and spice/ankerbit_dff.spice as committed; copied here from that run's output, since make dffsh was not rerun. The figures named tcq, qv, tdp, tcp, qmax and qmin are the bisections' own measures (ranges over their runs); the bench's figures are tcq_*_ns, setup_*_ns, hold_*_ns, setup_ns and hold_ns (bench/dffsh.sp). cpu_s was taken with the machine loaded by eight other simulations.

```
dffsh slow_cold: tcq=4.6466e-09..6.1911e-09, tcq_rise_ns=4.6466, tcq_fall_ns=4.8845, qv=-0.00024176..0.65, tdp=3.2055e-08..3.3089e-08, tcp=3.132e-08..3.1321e-08, setup_rise_ns=-0.73456, setup_fall_ns=-1.1121, qmax=0.00023588..0.69967, qmin=-0.043505..0.6497, hold_rise_ns=0.92216, hold_fall_ns=1.7699, setup_ns=-0.735, hold_ns=1.77, cpu_s=708.8
dffsh fast_hot: tcq=6.0185e-10..8.3198e-10, tcq_rise_ns=0.60185, tcq_fall_ns=0.61274, qv=6.1744e-06..0.85, tdp=3.0933e-08..3.1042e-08, tcp=3.0749e-08..3.0753e-08, setup_rise_ns=-0.184, setup_fall_ns=-0.22704, qmax=0.00044127..0.87587, qmin=-0.012189..0.84955, hold_rise_ns=0.24528, hold_fall_ns=0.28932, setup_ns=-0.184, hold_ns=0.289, cpu_s=647.3
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_and2_1; runs in build/signoff/ankerbit.sim.dffsh/spec
```
