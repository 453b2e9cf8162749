row-1 cell whose half-column clock falls as its row pulses for the next column
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../cells/ms_cell.spice
.param tphis=22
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
* write line: 0.2 V for row 1 of column 1, then 0.6 V for every later slot
Vin IN 0 PWL(0 0.2 8n 0.2 8.1n 0.6)
* row 1 PHIF: column 1 at 2 ns, column 2 at 22 ns
Vphif PHIF 0 PWL(0 0 2n 0 2.1n 1.2 6.95n 1.2 7.15n 0 22n 0 22.1n 1.2 26.95n 1.2 27.15n 0)
Vphifn PHIFN 0 PWL(0 1.2 2n 1.2 2.1n 0 6.95n 0 7.15n 1.2 22n 1.2 22.1n 0 26.95n 0 27.15n 1.2)
Vphis PHIS 0 PWL(0 0 0.5n 0 1n 1.2 {tphis*1e-9} 1.2 {(tphis+0.5)*1e-9} 0)
Vphisn PHISN 0 PWL(0 1.2 0.5n 1.2 1n 0 {tphis*1e-9} 0 {(tphis+0.5)*1e-9} 1.2)
Vinh INH 0 PWL(0 1.2 0.2n 0 {(tphis+1.5)*1e-9} 0 {(tphis+2)*1e-9} 1.2)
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
