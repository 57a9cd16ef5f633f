* Oshtap gain stage alone: DC open-loop gain from inp and inn to out, loaded by the ladder
.include ../spice/oshtap.spice

vsupply vdd 0 {vdd}
ibias vdd ib 2.5u
vcommon common 0 1.0
vsignal inp common dc 0 ac 1
xgain vdd 0 inp inn out ib vdd oshtap_gain

* the ladder as one string of 4 units over 20, tapped where the loop takes its feedback
xtop out tap 0 sky130_fd_pr__res_high_po W=2.85 L=344
xbottom tap 0 0 sky130_fd_pr__res_high_po W=2.85 L=1720

* The tap closes the loop only at DC; 1 TH and 1 F open it above a few uHz.
lfeedback tap inn 1e12
chold inn common 1

.control
set filetype=ascii
save v(out) v(inp) v(inn) v(tap) v(ib) i(vsupply)
op
write op.raw
ac dec 10 0.01 100meg
write ac.raw v(out)
.endc
.end
