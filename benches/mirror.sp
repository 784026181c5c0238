* cascoded charge-pump mirrors, 10 uA in, 1:2, output ratio at 0.9 V and output resistance from 0.8 V to 1.0 V
.param iref = 10u
.param headroom = 0.4
* VC sits 0.4 V beyond the diode voltage, which leaves about 0.33 V across each mirror device at tt

* NFET SINK
Vdd VDD 0 {vdd}
Vinn VDD FEEDN 0
Iinn FEEDN INN {iref}
Bvcn VCN 0 V = v(INN) + headroom
Voutn OUTN 0 0.9
Xsink INN OUTN VCN 0 0 sf_mirror_nfet_01v8_cascode_w2_l1_f2x4

* PFET SOURCE
Vinp FEEDP 0 0
Iinp INP FEEDP {iref}
Bvcp VCP 0 V = v(INP) - headroom
Voutp OUTP 0 0.9
Xsource INP OUTP VCP VDD VDD sf_mirror_pfet_01v8_cascode_w4_l1_f2x4

.control
set num_threads=1
save i(Vinn) i(Voutn) i(Vinp) i(Voutp)

* the sink pulls its current out of Voutn, the source pushes its current into Voutp
dc Voutn 0.8 1.0 0.1
let iin = i(Vinn)[1]
let iout = -i(Voutn)[1]
let ncas_ratio_error_ppm = 1e6 * (iout / (2 * iin) - 1)
let ncas_rout_mohm = 0.2 / (i(Voutn)[0] - i(Voutn)[2]) / 1e6
echo "ncas_ratio_error_ppm = $&ncas_ratio_error_ppm"
echo "ncas_rout_mohm = $&ncas_rout_mohm"

dc Voutp 0.8 1.0 0.1
let iin = i(Vinp)[1]
let iout = i(Voutp)[1]
let pcas_ratio_error_ppm = 1e6 * (iout / (2 * iin) - 1)
let pcas_rout_mohm = 0.2 / (i(Voutp)[0] - i(Voutp)[2]) / 1e6
echo "pcas_ratio_error_ppm = $&pcas_ratio_error_ppm"
echo "pcas_rout_mohm = $&pcas_rout_mohm"
.endc
.end
