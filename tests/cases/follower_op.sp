follower operating point of ms_cell with S reset to VLO

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vlo VLO 0 0.2
Vref VREF 0 0.2
Vcas VCAS 0 1.5
Ifollower VBP 0 1u
XQbp VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
Isink VDD VBN 25u
XQbn VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XQsink OUT VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XQsinkb OUTB VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1

* CONTROLS: hold with reset on, this row and column selected
Vin IN 0 0.4
Vphif PHIF 0 0
Vphifn PHIFN 0 {vdd}
Vphis PHIS 0 0
Vphisn PHISN 0 {vdd}
Vinh INH 0 {vdd}
Vrst RST 0 {vdd}
Vrowsel ROWSELN 0 0
Vcolsel COLSELN 0 0

* DEVICE UNDER TEST
Xcell IN PHIF PHIFN PHIS PHISN INH RST VLO VREF VBP VCAS ROWSELN COLSELN OUT OUTB VDD VSS ms_cell

.control
set num_threads=1
op
let a_v = v(xcell.a)
let out_v = v(out)
let outb_v = v(outb)
let diff_mv = 1000 * (v(out) - v(outb))
print a_v out_v outb_v diff_mv
.endc
.end
