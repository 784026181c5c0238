* pnp 1:8 delta-Vbe at equal emitter currents, against kT/q ln 8
.param bias = 5u
Xdut E1 E8 0 0 sf_pnp_w3p40_1to8_3x3
Vdd VDD 0 {vdd}
I1 VDD E1 {bias}
I8 VDD E8 {bias}
Btemp TEMP 0 V={temper}

.control
set num_threads=1
save v(E1) v(E8) v(TEMP)
op
let dvbe_mv = 1000 * (v(E1) - v(E8))
let ideal_mv = 1000 * 1.380649e-23 * (v(TEMP) + 273.15) / 1.602176634e-19 * ln(8)
let dvbe_error_pct = 100 * abs(dvbe_mv - ideal_mv) / ideal_mv
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_error_pct = $&dvbe_error_pct"
.endc
.end
