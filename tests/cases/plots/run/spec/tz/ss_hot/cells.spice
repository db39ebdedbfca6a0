* The cells of bench tz
* lynqor_core, extracted by Magic
.subckt lynqor_core a b
.ends
