* core_netlist.sp      hand-written cells with parasitic subcircuits

.subckt PM_TINYx1%A vss A N_M0_g N_M1_g
r1 A N_A_2 12.5 $w=1.3e-08 $l=8.3e-09 $layer=M1 $X=0.08
+ $Y=0.16 $X2=0.081 $Y2=0.1517
c1 N_A_2 vss 0.0052f $X=0.081 $Y=0.1245
r2 N_A_2 N_M0_g 3.2 $a=3.24e-16 $layer=V0LIG
r3 N_A_2 N_M1_g 3.4
.ends

.subckt PM_TINYx1%Y vss Y N_M0_d N_M1_d
r1 N_M0_d Y 8.1 $w=1.3e-08 $layer=M1
r2 N_M1_d Y 8.3
c1 Y vss 0.011f $X=0.2
.ends

.subckt TINYx1 VSS VDD A Y
*
* VSS VSS
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.189

x_PM_TINYx1%A VSS A N_M0_g N_M1_g
+ PM_TINYx1%A
x_PM_TINYx1%Y VSS Y N_M0_d
+ N_M1_d PM_TINYx1%Y
cc_1 N_M0_g Y 0.0015f $X=0.1 $Y=0.1
.ends

.subckt BROKENx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_BROKENx1%A VSS A N_M0_g PM_BROKENx1%A
.ends
