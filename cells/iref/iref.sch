v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: M1 diode, M2 short, R1 with six trim segments at the vdd end} 0 -160 0 0 0.3 0.3 {}
T {mirror, output copy and OTA (tail on vg, NMOS pair, input y non-inverting)} 0 180 0 0 0.3 0.3 {}
T {start-up pull-down and k devices with their gate switches} 0 480 0 0 0.3 0.3 {}
T {trim inverters, R1 switches and segments} 0 780 0 0 0.3 0.3 {}
T {Cc with its nulling resistor Rz, Cx and the start-up gate capacitor} 0 1080 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=iout}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim[10:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=lM1d lab=x}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=x}
C {lab_pin.sym} 20 0 0 1 {name=lM1b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M2 l=0.8u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=lM2s lab=src}
C {lab_pin.sym} 260 30 0 1 {name=lM2d lab=y}
C {lab_pin.sym} 220 0 0 0 {name=lM2g lab=x}
C {lab_pin.sym} 260 0 0 1 {name=lM2b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MSE l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=lMSEs lab=vdd}
C {lab_pin.sym} 500 30 0 1 {name=lMSEd lab=su}
C {lab_pin.sym} 460 0 0 0 {name=lMSEg lab=x}
C {lab_pin.sym} 500 0 0 1 {name=lMSEb lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MSU[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=lMSUs lab=sumid,vdd}
C {lab_pin.sym} 740 30 0 1 {name=lMSUd lab=vg,sumid}
C {lab_pin.sym} 700 0 0 0 {name=lMSUg lab=su}
C {lab_pin.sym} 740 0 0 1 {name=lMSUb lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=lMPAs lab=vdd}
C {lab_pin.sym} 980 30 0 1 {name=lMPAd lab=a}
C {lab_pin.sym} 940 0 0 0 {name=lMPAg lab=a}
C {lab_pin.sym} 980 0 0 1 {name=lMPAb lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMPCs lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=lMPCd lab=c}
C {lab_pin.sym} 1180 0 0 0 {name=lMPCg lab=a}
C {lab_pin.sym} 1220 0 0 1 {name=lMPCb lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=lMPBs lab=vdd}
C {lab_pin.sym} 1460 30 0 1 {name=lMPBd lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=lMPBg lab=b}
C {lab_pin.sym} 1460 0 0 1 {name=lMPBb lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=lMPDs lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=lMPDd lab=vg}
C {lab_pin.sym} 1660 0 0 0 {name=lMPDg lab=b}
C {lab_pin.sym} 1700 0 0 1 {name=lMPDb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3 l=10u w=40u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=lM3d lab=x}
C {lab_pin.sym} -20 300 0 0 {name=lM3g lab=vg}
C {lab_pin.sym} 20 330 0 1 {name=lM3s lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=lM3b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 300 0 0 {name=M4 l=10u w=40u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=lM4d lab=y}
C {lab_pin.sym} 220 300 0 0 {name=lM4g lab=vg}
C {lab_pin.sym} 260 330 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=lM4b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 300 0 0 {name=MO l=10u w=40u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=lMOd lab=iout}
C {lab_pin.sym} 460 300 0 0 {name=lMOg lab=vg}
C {lab_pin.sym} 500 330 0 1 {name=lMOs lab=vss}
C {lab_pin.sym} 500 300 0 1 {name=lMOb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=MT l=10u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=lMTd lab=tail}
C {lab_pin.sym} 700 300 0 0 {name=lMTg lab=vg}
C {lab_pin.sym} 740 330 0 1 {name=lMTs lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=lMTb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MA l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=lMAd lab=a}
C {lab_pin.sym} 940 300 0 0 {name=lMAg lab=x}
C {lab_pin.sym} 980 330 0 1 {name=lMAs lab=tail}
C {lab_pin.sym} 980 300 0 1 {name=lMAb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lMBd lab=b}
C {lab_pin.sym} 1180 300 0 0 {name=lMBg lab=y}
C {lab_pin.sym} 1220 330 0 1 {name=lMBs lab=tail}
C {lab_pin.sym} 1220 300 0 1 {name=lMBb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 300 0 0 {name=MNC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=lMNCd lab=c}
C {lab_pin.sym} 1420 300 0 0 {name=lMNCg lab=c}
C {lab_pin.sym} 1460 330 0 1 {name=lMNCs lab=vss}
C {lab_pin.sym} 1460 300 0 1 {name=lMNCb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 300 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=lMNDd lab=vg}
C {lab_pin.sym} 1660 300 0 0 {name=lMNDg lab=c}
C {lab_pin.sym} 1700 330 0 1 {name=lMNDs lab=vss}
C {lab_pin.sym} 1700 300 0 1 {name=lMNDb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSD l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=lMSDd lab=su}
C {lab_pin.sym} -20 600 0 0 {name=lMSDg lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=lMSDs lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=lMSDb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 600 0 0 {name=MK0[7:0] l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=lMK0d lab=x,k0[1:7]}
C {lab_pin.sym} 220 600 0 0 {name=lMK0g lab=kg[0]}
C {lab_pin.sym} 260 630 0 1 {name=lMK0s lab=k0[1:7],vss}
C {lab_pin.sym} 260 600 0 1 {name=lMK0b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MK1[3:0] l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=lMK1d lab=x,k1[1:3]}
C {lab_pin.sym} 460 600 0 0 {name=lMK1g lab=kg[1]}
C {lab_pin.sym} 500 630 0 1 {name=lMK1s lab=k1[1:3],vss}
C {lab_pin.sym} 500 600 0 1 {name=lMK1b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=MK2[1:0] l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=lMK2d lab=x,k2}
C {lab_pin.sym} 700 600 0 0 {name=lMK2g lab=kg[2]}
C {lab_pin.sym} 740 630 0 1 {name=lMK2s lab=k2,vss}
C {lab_pin.sym} 740 600 0 1 {name=lMK2b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=MK3 l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=lMK3d lab=x}
C {lab_pin.sym} 940 600 0 0 {name=lMK3g lab=kg[3]}
C {lab_pin.sym} 980 630 0 1 {name=lMK3s lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=lMK3b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MK4[1:0] l=10u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=lMK4d lab=x}
C {lab_pin.sym} 1180 600 0 0 {name=lMK4g lab=kg[4]}
C {lab_pin.sym} 1220 630 0 1 {name=lMK4s lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=lMK4b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=MKP[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=lMKPd lab=vg}
C {lab_pin.sym} 1420 600 0 0 {name=lMKPg lab=trim[10:6]}
C {lab_pin.sym} 1460 630 0 1 {name=lMKPs lab=kg[4:0]}
C {lab_pin.sym} 1460 600 0 1 {name=lMKPb lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=MKN[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=lMKNd lab=kg[4:0]}
C {lab_pin.sym} 1660 600 0 0 {name=lMKNg lab=trimb[10:6]}
C {lab_pin.sym} 1700 630 0 1 {name=lMKNs lab=vss}
C {lab_pin.sym} 1700 600 0 1 {name=lMKNb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MIP[10:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=lMIPs lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=lMIPd lab=trimb[10:0]}
C {lab_pin.sym} -20 900 0 0 {name=lMIPg lab=trim[10:0]}
C {lab_pin.sym} 20 900 0 1 {name=lMIPb lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 900 0 0 {name=MIN[10:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=lMINd lab=trimb[10:0]}
C {lab_pin.sym} 220 900 0 0 {name=lMINg lab=trim[10:0]}
C {lab_pin.sym} 260 930 0 1 {name=lMINs lab=vss}
C {lab_pin.sym} 260 900 0 1 {name=lMINb lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 900 0 0 {name=MS[5:0] l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=lMSs lab=r5,r4,r3,r2,r1,vdd}
C {lab_pin.sym} 500 930 0 1 {name=lMSd lab=r6,r5,r4,r3,r2,r1}
C {lab_pin.sym} 460 900 0 0 {name=lMSg lab=trimb[5:0]}
C {lab_pin.sym} 500 900 0 1 {name=lMSb lab=vdd}
C {sg13g2_pr/rhigh.sym} 720 900 0 0 {name=RS0 w=1u l=1.89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 870 0 1 {name=lRS0p lab=vdd}
C {lab_pin.sym} 720 930 0 1 {name=lRS0m lab=r1}
C {sg13g2_pr/rhigh.sym} 840 900 0 0 {name=RS1[1:0] w=1u l=1.89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 1 {name=lRS1p lab=r1,s1}
C {lab_pin.sym} 840 930 0 1 {name=lRS1m lab=s1,r2}
C {sg13g2_pr/rhigh.sym} 960 900 0 0 {name=RS2[3:0] w=1u l=1.89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 870 0 1 {name=lRS2p lab=r2,s2[1:3]}
C {lab_pin.sym} 960 930 0 1 {name=lRS2m lab=s2[1:3],r3}
C {sg13g2_pr/rhigh.sym} 1080 900 0 0 {name=RS3[7:0] w=1u l=1.89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 870 0 1 {name=lRS3p lab=r3,s3[1:7]}
C {lab_pin.sym} 1080 930 0 1 {name=lRS3m lab=s3[1:7],r4}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=RS4[15:0] w=1u l=1.89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=lRS4p lab=r4,s4[1:15]}
C {lab_pin.sym} 1200 930 0 1 {name=lRS4m lab=s4[1:15],r5}
C {sg13g2_pr/rhigh.sym} 1320 900 0 0 {name=RS5[31:0] w=1u l=1.89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 870 0 1 {name=lRS5p lab=r5,s5[1:31]}
C {lab_pin.sym} 1320 930 0 1 {name=lRS5m lab=s5[1:31],r6}
C {sg13g2_pr/rhigh.sym} 1440 900 0 0 {name=RF[41:0] w=1u l=1.89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 870 0 1 {name=lRFp lab=r6,f[1:41]}
C {lab_pin.sym} 1440 930 0 1 {name=lRFm lab=f[1:41],src}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=lCCp lab=vg}
C {lab_pin.sym} 0 1230 0 1 {name=lCCm lab=yc}
C {sg13g2_pr/rhigh.sym} 120 1200 0 0 {name=RZ[19:0] w=0.5u l=12.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1170 0 1 {name=lRZp lab=yc,z[1:19]}
C {lab_pin.sym} 120 1230 0 1 {name=lRZm lab=z[1:19],y}
C {sg13g2_pr/cap_cmim.sym} 240 1200 0 0 {name=CX model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1170 0 1 {name=lCXp lab=x}
C {lab_pin.sym} 240 1230 0 1 {name=lCXm lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=CSU model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=lCSUp lab=su}
C {lab_pin.sym} 720 1230 0 1 {name=lCSUm lab=vss}
