* Supply leakage of TAP, FILL1 and FILL2 with the ring tied to the rails
VTAP tap_vdd 0 {vdd}
XTAP tap_vdd 0 TAP
VFILL fill_vdd 0 {vdd}
XFILL fill_vdd 0 FILL1
VFILL2 fill2_vdd 0 {vdd}
XFILL2 fill2_vdd 0 FILL2

.control
op
let tap_pa = abs(i(VTAP)) * 1e12
let fill1_pa = abs(i(VFILL)) * 1e12
let fill2_pa = abs(i(VFILL2)) * 1e12
echo "tap_leakage_pa = $&tap_pa"
echo "fill1_leakage_pa = $&fill1_pa"
echo "fill2_leakage_pa = $&fill2_pa"
.endc
.end
