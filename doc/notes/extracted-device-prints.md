# Device prints on an extracted core

## 1 Design

The ac bench prints a headroom table from its operating point, and the noise bench's post script names the six largest noise contributors at 1 GHz and 2.5 GHz. Both once read devices of lna_core by their schematic names.

## 2 Failure

An extracted lna_core is flat, keeps the schematic's net names and renames its devices, one for each finger or group of fingers. A stand-in netlist was made from the schematic in that form (devices renamed X0 to X73, M1, M2, M3, M4, M5 and the headers split into four devices each, drain and source swapped on every second one) and put in place of lna_core. The table gives what the benches did with it at typ.

| bench | before | after |
|---|---|---|
| ac | "no such device or model name n.xdut.xcore.xm3.nsg13_lv_nmos", and the gain, flatness and S11 rows had no value | rows measured, headroom table from node voltages |
| noise | contributors named after the extracted devices, each finger apart | contributors grouped and named as in the schematic (xdut_xcore_xm2 at 16.9% at 1 GHz) |

## 3 Fix

The ac headroom table reads node voltages and source currents only. The device currents I2, I3 and I5 and the saturation margin of MNG are printed only with `probe_devices = 1`, which `make devices` sets on a schematic run (`signoff sim ... --schematic`).

The noise post script reads the run's deck and groups the devices of each subcircuit that share their kind and nets, so the fingers of one device and the units of a MIM array count as one contributor. A group takes the name of the device with the same kind and nets in the schematic netlist of that cell (build/netlist), or else the name of its first member. Drain and source are compared as a pair, since an extraction may swap them. The cases noise_contributors_fingers and noise_contributors_extracted cover the grouping and the naming.
