This file is written by layout/supply.py from the drawn layout build/layout/frelto.gds and the currents of build/supply/currents.csv (run: signoff sim signoff/frelto_schematic.toml device_currents --corner fast_hot --at fast=1 --out build/supply/run (commit c255e8e, schematic)), and its drops from the pin to the device contacts are computed from the drawn widths and cut counts with the typical and maximum sheet and cut resistances of the SG13G2 Process Specification (Rev. 1.2).

| Row | Net | Current (uA) | Drop, typical (mV) | Drop, maximum (mV) |
|---|---|---|---|---|
| nb1 | VSS | 10.9 | 0.2902 | 0.3768 |
| nb2 | VDD | 104.9 | 0.5030 | 1.0014 |
| nb2 | VSS | 137.8 | 0.3747 | 0.5251 |
| nchop | VSS | 0.0 | 0.0944 | 0.1102 |
| nout | VSS | 400.6 | 0.7591 | 1.2323 |
| pbias | VDD | 51.9 | 0.3024 | 0.4448 |
| pbias | VSS | 30.6 | 0.1555 | 0.3104 |
| pchop | VDD | 0.0 | 0.1596 | 0.1862 |
| pout | VDD | 415.8 | 0.5980 | 1.0038 |
| ptail | VDD | 190.5 | 0.3560 | 0.6050 |
| ptop | VDD | 238.3 | 0.4423 | 0.7295 |
| sink1 | VSS | 199.3 | 0.4065 | 0.5954 |
| sink2 | VSS | 199.3 | 0.3642 | 0.5459 |
| strip1 | VSS | 0.8 | 0.0415 | 0.0515 |
| strip2 | VSS | 33.1 | 0.0939 | 0.1561 |
