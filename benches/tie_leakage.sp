* Supply leakage of TAP and FILL1 with the ring tied to the rails
VTAP tap_vdd 0 {vdd}
XTAP tap_vdd 0 TAP
VFILL fill_vdd 0 {vdd}
XFILL fill_vdd 0 FILL1

.control
op
let tap_pa = abs(i(VTAP)) * 1e12
let fill1_pa = abs(i(VFILL)) * 1e12
echo "tap_leakage_pa = $&tap_pa"
echo "fill1_leakage_pa = $&fill1_pa"
.endc
.end
