voltage check case, two kit devices and a capacitor in a subcircuit
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include voltages_two_devices.spice
.temp -40
xdut d1 d2 g two_devices
.end
