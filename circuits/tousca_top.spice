* TOUSCA channel: tousca_core (drawn in xschem) with its loop-break and meter pairs joined
.subckt tousca_top VDD VSS EN CLK VREF_WE VREF_RE WE RE CE OUT BUF CMP CMP_EN FAST
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS EN CLK VREF_WE VREF_RE WE RE CE CE GATE GATE CASG CASG BUF BUF OUT CMP CMP_EN FAST
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_MIR IB_MIR WE tousca_core
.ends tousca_top
