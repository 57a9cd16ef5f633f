* Oshtap filter alone: DC drop from vbg to vbgf with the quick start off
.include ../spice/oshtap.spice

vsupply vdd 0 {vdd}
vcore core 0 1.0
rcore core vbg 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k
xfilter vdd 0 vbg vbgf fast oshtap_filter

.control
set filetype=ascii
save v(vbg) v(vbgf)
op
write filter_alone.raw
.endc
.end
