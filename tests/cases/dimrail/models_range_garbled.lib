* hv MOS model file whose stated valid range has lost the upper length of the NMOS
*
* Valid range for model:                L = (0.45 - )um   nmos
*                                       L = (0.40 - 10)um   pmos
*                                       W = (0.30 - 10)um
*

.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ level         =  103.60
