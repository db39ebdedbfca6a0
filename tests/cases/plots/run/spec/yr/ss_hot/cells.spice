* The cells of bench yr
* lynqor_core, extracted by Magic
.subckt lynqor_core a b
.ends
