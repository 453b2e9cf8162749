ripple on the gate of Q2D during hold, one cell rippling and one quiet
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../cells/ms_cell.spice
Vdd VDD 0 1.2
Vss VSS 0 0
Vlo VLO 0 0.2
Vref VREF 0 0.2
Ifollower VBP 0 1u
XQbp VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
Isink VDD VBN 25u
XQbn VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XQsink OUT VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XQsinkb OUTB VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.param level=0.6
Vin IN 0 {level}
Vphif PHIF 0 PWL(0 0 2n 0 2.1n 1.2 6.95n 1.2 7.15n 0)
Vphifn PHIFN 0 PWL(0 1.2 2n 1.2 2.1n 0 6.95n 0 7.15n 1.2)
Vphis PHIS 0 PWL(0 0 0.5n 0 1n 1.2 8.5n 1.2 9n 0)
* PHISN follows a rippling rail after the write
Vphisn PHISN 0 PWL(0 1.2 0.5n 1.2 1n 0 8.5n 0 9n 1.2) SIN(0 0.01 1meg 1u)
Vinh INH 0 PWL(0 1.2 0.2n 0 10n 0 10.5n 1.2)
Vrst RST 0 0
Vrowsel ROWSELN 0 1.2
Vcolsel COLSELN 0 1.2
Xcell IN PHIF PHIFN PHIS PHISN INH RST VLO VREF VBP ROWSELN COLSELN OUT OUTB VDD VSS ms_cell
Vphisnq PHISNQ 0 PWL(0 1.2 0.5n 1.2 1n 0 8.5n 0 9n 1.2)
Xquiet IN PHIF PHIFN PHIS PHISNQ INH RST VLO VREF VBP ROWSELN COLSELN OUTQ OUTBQ VDD VSS ms_cell
XQsq OUTQ VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XQsbq OUTBQ VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.control
set num_threads=1
tran 1n 4u
let dif = v(xcell.s)-v(xquiet.s)
meas tran smax max dif from=2u to=4u
meas tran smin min dif from=2u to=4u
let gain_mv_per_v = 1000*(smax-smin)/0.02
print gain_mv_per_v
.endc
.end
