This file is written by layout/supply.py from the drawn layout build/layout/frelto.gds and the currents of build/supply/currents.csv (run: signoff sim signoff/frelto_schematic.toml device_currents --corner fast_hot --at fast=1 --out build/supply/run (commit 26019dc, schematic)), and its drops from the pin to the device contacts are computed from the drawn widths and cut counts with the typical and maximum sheet and cut resistances of the SG13G2 Process Specification (Rev. 1.2).

| Row | Net | Current (uA) | Drop, typical (mV) | Drop, maximum (mV) |
|---|---|---|---|---|
| nb1 | VSS | 10.9 | 0.2956 | 0.3829 |
| nb2 | VDD | 104.9 | 0.5031 | 1.0016 |
| nb2 | VSS | 137.8 | 0.3795 | 0.5300 |
| nchop | VSS | 0.0 | 0.0965 | 0.1126 |
| nout | VSS | 421.5 | 0.7924 | 1.2872 |
| pbias | VDD | 51.9 | 0.3054 | 0.4480 |
| pbias | VSS | 30.6 | 0.1556 | 0.3105 |
| pchop | VDD | 0.0 | 0.1631 | 0.1903 |
| pout | VDD | 436.7 | 0.6218 | 1.0479 |
| ptail | VDD | 190.5 | 0.3578 | 0.6061 |
| ptop | VDD | 238.3 | 0.4449 | 0.7310 |
| sink1 | VSS | 199.4 | 0.3954 | 0.5782 |
| sink2 | VSS | 199.4 | 0.3518 | 0.5274 |
| strip1 | VSS | 0.8 | 0.0418 | 0.0517 |
| strip2 | VSS | 33.1 | 0.0942 | 0.1564 |
