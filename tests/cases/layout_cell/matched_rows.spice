* matched rows: an input pair and its mirror load, two units a side
.subckt matched_rows INP INN TAIL OUTP OUTN AVDD VSS
XM1 OUTN INP TAIL VSS sg13_hv_nmos w=1u l=1u ng=1 m=2
XM2 OUTP INN TAIL VSS sg13_hv_nmos w=1u l=1u ng=1 m=2
XM3 OUTN OUTN AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 m=2
XM4 OUTP OUTN AVDD AVDD sg13_hv_pmos w=1u l=1u ng=1 m=2
.ends matched_rows
