* hv MOS model file whose PMOS card has no valid range stated above it
*
* Valid range for model:                L = (0.45 - 10)um   nmos
*                                       W = (0.30 - 10)um
*

.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ level         =  103.60
