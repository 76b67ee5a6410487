* raw_divider: a resistive divider swept from 0 to 1.2 V, written as a binary raw file
vdd vdd 0 1.2
vin in 0 0
r1 in out 1k
r2 out 0 1k

.control
dc vin 0 1.2 0.1
write divider.raw v(vdd) v(out) i(vin)
set filetype=ascii
write divider_ascii.raw v(vdd) v(out) i(vin)
.endc

.end
