This file is written by layout/supply.py from the drawn layout build/layout/frelto.gds and the currents of build/supply/currents.csv (run: signoff sim signoff/frelto_schematic.toml device_currents --corner fast_hot --at fast=1 --out build/supply/run (commit 5e34ae5, schematic)), and its drops from the pin to the device contacts are computed from the drawn widths and cut counts with the typical and maximum sheet and cut resistances of the SG13G2 Process Specification (Rev. 1.2).

| Row | Net | Current (uA) | Drop, typical (mV) | Drop, maximum (mV) |
|---|---|---|---|---|
| nb1 | VSS | 10.9 | 0.2228 | 0.2976 |
| nb2 | VDD | 104.9 | 0.4954 | 0.9926 |
| nb2 | VSS | 137.8 | 0.3019 | 0.4343 |
| nout | VSS | 398.7 | 0.6537 | 1.0844 |
| pbias | VDD | 52.0 | 0.3058 | 0.4458 |
| pbias | VSS | 30.6 | 0.1534 | 0.3081 |
| pout | VDD | 413.9 | 0.5918 | 0.9659 |
| ptail | VDD | 190.5 | 0.3406 | 0.5668 |
| ptop | VDD | 238.3 | 0.3854 | 0.5948 |
| sink1 | VSS | 199.4 | 0.3326 | 0.5000 |
| sink2 | VSS | 199.4 | 0.2903 | 0.4507 |
| strip1 | VSS | 0.8 | 0.0427 | 0.0531 |
| strip2 | VSS | 33.1 | 0.0930 | 0.1534 |
