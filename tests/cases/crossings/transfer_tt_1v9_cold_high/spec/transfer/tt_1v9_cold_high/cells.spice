* cells of the run
* whamult_core, extracted by Magic
.subckt whamult_core VDD VSS
.ends whamult_core
