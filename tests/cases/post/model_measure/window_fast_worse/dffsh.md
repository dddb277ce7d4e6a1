# Register setup and hold at the macro's pins (make dffsh)

```
dffsh fast_hot: data_setup_ns=0.5, addr_setup_ns=0.5, setup_ns=0.5, setup_addr=1, data_hold_ns=3.1, hold_ns=3.1, cpu_s=120.0
dffsh slow_cold: data_setup_ns=-1.3, addr_setup_ns=-1.3, setup_ns=-1.3, setup_addr=1, data_hold_ns=2.7, hold_ns=2.7, cpu_s=120.0
```
