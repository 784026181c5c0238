* ladder segment resistance, one tap-to-tap segment of the 8-segment array
Xdut T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS sf_ladder_8s_3u_l4
Vss VSS 0 0
Vlow T3 0 {vdd/2}
Vstep T4 T3 25m

.control
set num_threads=1
save v(T3) v(T4) vstep#branch
op
let segment_ohm = (v(T4) - v(T3)) / (-vstep#branch)
echo "segment_ohm = $&segment_ohm"
.endc
.end
