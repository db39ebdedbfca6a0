* The cells of bench zin
* lynqor_core, extracted by Magic
.subckt lynqor_core a b
.ends
