* The cells of bench noise
* lynqor_core, extracted by Magic
.subckt lynqor_core a b
.ends
