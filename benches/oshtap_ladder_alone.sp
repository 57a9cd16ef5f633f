* Oshtap ladder alone: vtapf against vr12 at codes 0 and 7, step low
.include ../spice/oshtap.spice

vsupply vdd 0 {vdd}
vtop vr12 0 1.2
vselect high 0 {vdd}

* one ladder a code, its select line high and the others low
xcode0 vdd 0 vr12 fb0 high 0 0 0 0 0 0 0 0 vtapf0 oshtap_ladder
xcode7 vdd 0 vr12 fb7 0 0 0 0 0 0 0 high 0 vtapf7 oshtap_ladder

.control
set filetype=ascii
save v(vr12) v(vtapf0) v(vtapf7) v(fb0) v(fb7) i(vsupply)
op
write op.raw
.endc
.end
