# devices — characterisation of the kit's g5v0d10v5 nfet and pfet

Not a design block: `tb_device.spice` measures Vt, k', Idsat(Vcc), the alpha-power
exponent, gate and drain capacitance of both thick-oxide devices, one ngspice process per
corner/temperature with the three supplies inside (`make devices`). Its results feed the
behavioural model's parameters (`make params`) and the hand analysis (docs/ha_devices.md,
tables printed by `make -s -C blocks/devices tables`, i.e. `nudrel device-tables`;
docs/hand-analysis.md §1).
