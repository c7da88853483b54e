voltage check case, the on-state exemption of a coarse unit's plates and divider nodes
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include voltages_plates.spice
.temp 27
xdut p b vdd 0 plates
.end
