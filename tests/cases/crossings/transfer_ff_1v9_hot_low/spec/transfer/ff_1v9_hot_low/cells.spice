* cells of the run
.subckt whamult_core VDD VSS
.ends whamult_core
