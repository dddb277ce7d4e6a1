# Register setup and hold at the macro's pins (make dffsh)

```
dffsh slow_cold: data_setup_ns=-1.3, addr_setup_ns=-1.3, setup_ns=-1.3, setup_addr=1, data_hold_ns=2.7, hold_ns=2.7, cpu_s=120.0
dffsh fast_hot: data_setup_ns=-0.2, addr_setup_ns=-0.2, setup_ns=-0.2, setup_addr=1, data_hold_ns=0.4, hold_ns=0.4, cpu_s=120.0
```
