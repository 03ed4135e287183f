This file is written by layout/supply.py from the drawn layout build/layout/frelto.gds and the currents of build/supply/currents.csv (run: signoff sim signoff/frelto_schematic.toml device_currents --corner fast_hot --at fast=1 --out build/supply/run (commit e6ef806, schematic)), and its drops from the pin to the device contacts are computed from the drawn widths and cut counts with the typical and maximum sheet and cut resistances of the SG13G2 Process Specification (Rev. 1.2).

| Row | Net | Current (uA) | Drop, typical (mV) | Drop, maximum (mV) |
|---|---|---|---|---|
| clamp | VSS | 0.8 | 0.1478 | 0.1745 |
| nb1 | VSS | 10.9 | 0.1794 | 0.2342 |
| nb2 | VDD | 104.9 | 0.6539 | 1.2930 |
| nb2 | VSS | 171.0 | 0.3468 | 0.4928 |
| nout | VSS | 378.1 | 0.6183 | 1.0387 |
| pbias | VDD | 107.6 | 0.3609 | 0.5215 |
| pbias | VSS | 40.8 | 0.2032 | 0.4093 |
| pout | VDD | 377.9 | 0.5570 | 0.9141 |
| ptail | VDD | 160.5 | 0.3153 | 0.5350 |
| ptop | VDD | 238.4 | 0.3806 | 0.5881 |
| sink1 | VSS | 199.4 | 0.3078 | 0.4696 |
| sink2 | VSS | 199.4 | 0.2648 | 0.4195 |
