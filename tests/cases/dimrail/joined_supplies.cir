* up shifter output stage whose island well runs into the core well
.SUBCKT joined_supplies A Y VDD|VDDH VSS
MN Y A VSS VSS sg13_hv_nmos L=0.45u W=1u
MP Y A VDD|VDDH VDD|VDDH sg13_hv_pmos L=0.45u W=0.58u
.ENDS joined_supplies
