* VDDH inverter whose PMOS body is on a separate well supply VNW
.SUBCKT body_0v05_low A Y VDDH VNW VSS
MN Y A VSS VSS sg13_hv_nmos L=0.45u W=1u
MP Y A VDDH VNW sg13_hv_pmos L=0.45u W=1u
.ENDS body_0v05_low
