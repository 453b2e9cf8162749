row-3 cell whose INH rises while its own half-column clock is still high
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../cells/ms_cell.spice
.param tinh=18.5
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
* row 3 samples 0.6 V in its slot at 12 ns
Vin IN 0 PWL(0 0.2 11n 0.2 11.1n 0.6 18n 0.6 18.1n 0.2)
Vphif PHIF 0 PWL(0 0 12n 0 12.1n 1.2 16.95n 1.2 17.15n 0)
Vphifn PHIFN 0 PWL(0 1.2 12n 1.2 12.1n 0 16.95n 0 17.15n 1.2)
* PHIS2 serves rows 3 and 4 and falls 5 ns after row 4 ends
Vphis PHIS 0 PWL(0 0 0.5n 0 1n 1.2 27n 1.2 27.5n 0)
Vphisn PHISN 0 PWL(0 1.2 0.5n 1.2 1n 0 27n 0 27.5n 1.2)
Vinh INH 0 PWL(0 1.2 0.2n 0 {tinh*1e-9} 0 {(tinh+0.5)*1e-9} 1.2)
Vrst RST 0 0
Vrowsel ROWSELN 0 1.2
Vcolsel COLSELN 0 1.2
Xcell IN PHIF PHIFN PHIS PHISN INH RST VLO VREF VBP ROWSELN COLSELN OUT OUTB VDD VSS ms_cell
.control
set num_threads=1
tran 5p 40n
meas tran s_end find v(xcell.s) at=39n
print s_end
.endc
.end
