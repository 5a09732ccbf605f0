current of each unary cell of the array into out, every unary cell steered to out
* benches/array_cells.py completes this deck with the corner's header, the array's netlist and the measures

vavdd avdd 0 {vdd}

* cascode gate, a replica of the bias cell's self-cascode at its 5 ua
xstack stack vcpd avdd avdd sg13_hv_pmos w=2.8u l=8u ng=1 as=0.95p ad=0.95p ps=6.28u pd=6.28u
xdrop vcpd vcpd stack avdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
ibias vcpd 0 5u
rvcp vcpd vcp 5k

* array gate, a cascoded diode of a quarter unary cell at a quarter of 32 lsb
xdiode common vbpd avdd avdd sg13_hv_pmos w=4u l=8u ng=8 as=1.52p ad=1.52p ps=14.08u pd=14.08u
xcascode vbpd vcp common avdd sg13_hv_pmos w=4u l=1u ng=8 as=1.52p ad=1.52p ps=14.08u pd=14.08u
iref vbpd 0 1.955u
* vshift raises vbp against avdd, as a drop in the array's avdd would
vshift vbps vbpd 0
rvbp vbps vbp 5k

* outputs held at mid ramp and at the dump level. out and dump are forced, so every cell's current
* into out is its own whatever the others do, and one operating point gives all 31.
vout out 0 0.5
vdump dump 0 0.5

* unary cells to out, binary cells to dump
vlow low 0 0
vhigh high 0 {vdd}
rsw0 low sw0 500
rswb0 high swb0 500
rsw1 low sw1 500
rswb1 high swb1 500
rsw2 low sw2 500
rswb2 high swb2 500
rsw3 low sw3 500
rswb3 high swb3 500
rsw4 low sw4 500
rswb4 high swb4 500
rsw5 low sw5 500
rswb5 high swb5 500
rsw6 low sw6 500
rswb6 high swb6 500
rsw7 low sw7 500
rswb7 high swb7 500
rsw8 low sw8 500
rswb8 high swb8 500
rsw9 low sw9 500
rswb9 high swb9 500
rsw10 low sw10 500
rswb10 high swb10 500
rsw11 low sw11 500
rswb11 high swb11 500
rsw12 low sw12 500
rswb12 high swb12 500
rsw13 low sw13 500
rswb13 high swb13 500
rsw14 low sw14 500
rswb14 high swb14 500
rsw15 low sw15 500
rswb15 high swb15 500
rsw16 low sw16 500
rswb16 high swb16 500
rsw17 low sw17 500
rswb17 high swb17 500
rsw18 low sw18 500
rswb18 high swb18 500
rsw19 low sw19 500
rswb19 high swb19 500
rsw20 low sw20 500
rswb20 high swb20 500
rsw21 low sw21 500
rswb21 high swb21 500
rsw22 low sw22 500
rswb22 high swb22 500
rsw23 low sw23 500
rswb23 high swb23 500
rsw24 low sw24 500
rswb24 high swb24 500
rsw25 low sw25 500
rswb25 high swb25 500
rsw26 low sw26 500
rswb26 high swb26 500
rsw27 low sw27 500
rswb27 high swb27 500
rsw28 low sw28 500
rswb28 high swb28 500
rsw29 low sw29 500
rswb29 high swb29 500
rsw30 low sw30 500
rswb30 high swb30 500
rsw31 high sw31 500
rswb31 low swb31 500
rsw32 high sw32 500
rswb32 low swb32 500
rsw33 high sw33 500
rswb33 low swb33 500
rsw34 high sw34 500
rswb34 low swb34 500
rsw35 high sw35 500
rswb35 low swb35 500

xarray avdd vbp vcp sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 sw32 sw33 sw34 sw35 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18 swb19 swb20 swb21 swb22 swb23 swb24 swb25 swb26 swb27 swb28 swb29 swb30 swb31 swb32 swb33 swb34 swb35 out dump bramp_array
