# ota_ac: device probes on the extracted OTA

## Symptom

Once the OTA's layout key was added, `signoff run signoff/hibmon.toml` gave no value for ota_gain at any corner. ngspice stopped on `no such device or model name m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt`.

## Cause

ota_ac printed the saturation voltages of XM6, XM7a and XM4 and the current of XMB from device parameters (`@m...[vdsat]`, `[id]`). The extracted netlist renumbers the devices, so those names do not exist there, and one error voids the whole run. Net names such as d2 and tail survive the extraction.

## Fix

- ota_ac reads only nets and currents: the pair and mirror Vds from node voltages and the bias current through a 0 V source in series with ibn.
- The saturation voltages and gm3/gm1 moved to ota_op, which is run on the schematic by `make ota-op` from a configuration written into build/, outside CI.
