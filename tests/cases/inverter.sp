* An inverter written in the style of the kit's parasitic netlist, for the netlist tests.
.subckt PM_INVtest%A vss 2 3 1
r1 1 2 1.5 $w=1.3e-08 $l=1e-08 $layer=M1
r2 1 3 1.5 $w=1.3e-08 $l=1e-08 $layer=M1
c1 1 vss 0.01f
.ends

.subckt INVtest VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071
+ $Y=0.189
x_PM_INVtest%A vss N_M0_g N_M1_g A PM_INVtest%A
.ends
