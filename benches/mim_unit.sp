* MiM unit capacitance of the extracted 2 x 2 array at 1 MHz
Xdut TOP BOT sf_mim_2x2_w10_l10
Vtop TOP 0 dc {vdd} ac 1
Vbot BOT 0 dc 0 ac 0

.control
set num_threads=1
save vtop#branch vbot#branch
let units = 4
let omega = 2 * pi * 1e6

* PLATE TO PLATE
ac lin 1 1e6 1e6
let c_unit_ff = 1e15 * abs(imag(vbot#branch)) / omega / units
let c_top_pf = 1e12 * abs(imag(vtop#branch)) / omega
echo "c_unit_ff = $&c_unit_ff"
echo "c_top_pf = $&c_top_pf"

* BOTTOM PLATE TOTAL
alter vtop acmag = 0
alter vbot acmag = 1
ac lin 1 1e6 1e6
let c_bot_pf = 1e12 * abs(imag(vbot#branch)) / ac1.omega
echo "c_bot_pf = $&c_bot_pf"
.endc
.end
