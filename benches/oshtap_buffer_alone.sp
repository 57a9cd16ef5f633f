* Oshtap buffer alone: DC open-loop gain from inp and inn to out at VREF of code 0, into 2 pF
.include ../spice/oshtap.spice

vsupply vdd 0 {vdd}
ibias vdd ib 2.5u
vcommon common 0 0.40
vsignal inp common dc 0 ac 1
xbuffer vdd 0 inp inn out ib vdd oshtap_buffer
cload out 0 2p

* The output closes the loop only at DC; 1 TH and 1 F open it above a few uHz.
lfeedback out inn 1e12
chold inn common 1

.control
set filetype=ascii
save v(out) v(inp) v(inn) v(ib) i(vsupply)
op
write op.raw
ac dec 10 0.01 100meg
write ac.raw v(out)
.endc
.end
