current of each unary cell of the array, one cell at a time into out
.include ../spice/bramp_array.sp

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

* outputs held at mid ramp and at the dump level
vout out 0 0.5
vdump dump 0 0.5

* unary cell k steered to out when sel is k, every other cell to dump
vsel sel 0 0
bsw0 gsw0 0 v = abs(v(sel) - 0) < 0.5 ? 0 : {vdd}
bswb0 gswb0 0 v = abs(v(sel) - 0) < 0.5 ? {vdd} : 0
bsw1 gsw1 0 v = abs(v(sel) - 1) < 0.5 ? 0 : {vdd}
bswb1 gswb1 0 v = abs(v(sel) - 1) < 0.5 ? {vdd} : 0
bsw2 gsw2 0 v = abs(v(sel) - 2) < 0.5 ? 0 : {vdd}
bswb2 gswb2 0 v = abs(v(sel) - 2) < 0.5 ? {vdd} : 0
bsw3 gsw3 0 v = abs(v(sel) - 3) < 0.5 ? 0 : {vdd}
bswb3 gswb3 0 v = abs(v(sel) - 3) < 0.5 ? {vdd} : 0
bsw4 gsw4 0 v = abs(v(sel) - 4) < 0.5 ? 0 : {vdd}
bswb4 gswb4 0 v = abs(v(sel) - 4) < 0.5 ? {vdd} : 0
bsw5 gsw5 0 v = abs(v(sel) - 5) < 0.5 ? 0 : {vdd}
bswb5 gswb5 0 v = abs(v(sel) - 5) < 0.5 ? {vdd} : 0
bsw6 gsw6 0 v = abs(v(sel) - 6) < 0.5 ? 0 : {vdd}
bswb6 gswb6 0 v = abs(v(sel) - 6) < 0.5 ? {vdd} : 0
bsw7 gsw7 0 v = abs(v(sel) - 7) < 0.5 ? 0 : {vdd}
bswb7 gswb7 0 v = abs(v(sel) - 7) < 0.5 ? {vdd} : 0
bsw8 gsw8 0 v = abs(v(sel) - 8) < 0.5 ? 0 : {vdd}
bswb8 gswb8 0 v = abs(v(sel) - 8) < 0.5 ? {vdd} : 0
bsw9 gsw9 0 v = abs(v(sel) - 9) < 0.5 ? 0 : {vdd}
bswb9 gswb9 0 v = abs(v(sel) - 9) < 0.5 ? {vdd} : 0
bsw10 gsw10 0 v = abs(v(sel) - 10) < 0.5 ? 0 : {vdd}
bswb10 gswb10 0 v = abs(v(sel) - 10) < 0.5 ? {vdd} : 0
bsw11 gsw11 0 v = abs(v(sel) - 11) < 0.5 ? 0 : {vdd}
bswb11 gswb11 0 v = abs(v(sel) - 11) < 0.5 ? {vdd} : 0
bsw12 gsw12 0 v = abs(v(sel) - 12) < 0.5 ? 0 : {vdd}
bswb12 gswb12 0 v = abs(v(sel) - 12) < 0.5 ? {vdd} : 0
bsw13 gsw13 0 v = abs(v(sel) - 13) < 0.5 ? 0 : {vdd}
bswb13 gswb13 0 v = abs(v(sel) - 13) < 0.5 ? {vdd} : 0
bsw14 gsw14 0 v = abs(v(sel) - 14) < 0.5 ? 0 : {vdd}
bswb14 gswb14 0 v = abs(v(sel) - 14) < 0.5 ? {vdd} : 0
bsw15 gsw15 0 v = abs(v(sel) - 15) < 0.5 ? 0 : {vdd}
bswb15 gswb15 0 v = abs(v(sel) - 15) < 0.5 ? {vdd} : 0
bsw16 gsw16 0 v = abs(v(sel) - 16) < 0.5 ? 0 : {vdd}
bswb16 gswb16 0 v = abs(v(sel) - 16) < 0.5 ? {vdd} : 0
bsw17 gsw17 0 v = abs(v(sel) - 17) < 0.5 ? 0 : {vdd}
bswb17 gswb17 0 v = abs(v(sel) - 17) < 0.5 ? {vdd} : 0
bsw18 gsw18 0 v = abs(v(sel) - 18) < 0.5 ? 0 : {vdd}
bswb18 gswb18 0 v = abs(v(sel) - 18) < 0.5 ? {vdd} : 0
bsw19 gsw19 0 v = abs(v(sel) - 19) < 0.5 ? 0 : {vdd}
bswb19 gswb19 0 v = abs(v(sel) - 19) < 0.5 ? {vdd} : 0
bsw20 gsw20 0 v = abs(v(sel) - 20) < 0.5 ? 0 : {vdd}
bswb20 gswb20 0 v = abs(v(sel) - 20) < 0.5 ? {vdd} : 0
bsw21 gsw21 0 v = abs(v(sel) - 21) < 0.5 ? 0 : {vdd}
bswb21 gswb21 0 v = abs(v(sel) - 21) < 0.5 ? {vdd} : 0
bsw22 gsw22 0 v = abs(v(sel) - 22) < 0.5 ? 0 : {vdd}
bswb22 gswb22 0 v = abs(v(sel) - 22) < 0.5 ? {vdd} : 0
bsw23 gsw23 0 v = abs(v(sel) - 23) < 0.5 ? 0 : {vdd}
bswb23 gswb23 0 v = abs(v(sel) - 23) < 0.5 ? {vdd} : 0
bsw24 gsw24 0 v = abs(v(sel) - 24) < 0.5 ? 0 : {vdd}
bswb24 gswb24 0 v = abs(v(sel) - 24) < 0.5 ? {vdd} : 0
bsw25 gsw25 0 v = abs(v(sel) - 25) < 0.5 ? 0 : {vdd}
bswb25 gswb25 0 v = abs(v(sel) - 25) < 0.5 ? {vdd} : 0
bsw26 gsw26 0 v = abs(v(sel) - 26) < 0.5 ? 0 : {vdd}
bswb26 gswb26 0 v = abs(v(sel) - 26) < 0.5 ? {vdd} : 0
bsw27 gsw27 0 v = abs(v(sel) - 27) < 0.5 ? 0 : {vdd}
bswb27 gswb27 0 v = abs(v(sel) - 27) < 0.5 ? {vdd} : 0
bsw28 gsw28 0 v = abs(v(sel) - 28) < 0.5 ? 0 : {vdd}
bswb28 gswb28 0 v = abs(v(sel) - 28) < 0.5 ? {vdd} : 0
bsw29 gsw29 0 v = abs(v(sel) - 29) < 0.5 ? 0 : {vdd}
bswb29 gswb29 0 v = abs(v(sel) - 29) < 0.5 ? {vdd} : 0
bsw30 gsw30 0 v = abs(v(sel) - 30) < 0.5 ? 0 : {vdd}
bswb30 gswb30 0 v = abs(v(sel) - 30) < 0.5 ? {vdd} : 0
vhigh high 0 {vdd}
rsw31 high sw31 500
rswb31 0 swb31 500
rsw32 high sw32 500
rswb32 0 swb32 500
rsw33 high sw33 500
rswb33 0 swb33 500
rsw34 high sw34 500
rswb34 0 swb34 500
rsw35 high sw35 500
rswb35 0 swb35 500
rsw0 gsw0 sw0 500
rswb0 gswb0 swb0 500
rsw1 gsw1 sw1 500
rswb1 gswb1 swb1 500
rsw2 gsw2 sw2 500
rswb2 gswb2 swb2 500
rsw3 gsw3 sw3 500
rswb3 gswb3 swb3 500
rsw4 gsw4 sw4 500
rswb4 gswb4 swb4 500
rsw5 gsw5 sw5 500
rswb5 gswb5 swb5 500
rsw6 gsw6 sw6 500
rswb6 gswb6 swb6 500
rsw7 gsw7 sw7 500
rswb7 gswb7 swb7 500
rsw8 gsw8 sw8 500
rswb8 gswb8 swb8 500
rsw9 gsw9 sw9 500
rswb9 gswb9 swb9 500
rsw10 gsw10 sw10 500
rswb10 gswb10 swb10 500
rsw11 gsw11 sw11 500
rswb11 gswb11 swb11 500
rsw12 gsw12 sw12 500
rswb12 gswb12 swb12 500
rsw13 gsw13 sw13 500
rswb13 gswb13 swb13 500
rsw14 gsw14 sw14 500
rswb14 gswb14 swb14 500
rsw15 gsw15 sw15 500
rswb15 gswb15 swb15 500
rsw16 gsw16 sw16 500
rswb16 gswb16 swb16 500
rsw17 gsw17 sw17 500
rswb17 gswb17 swb17 500
rsw18 gsw18 sw18 500
rswb18 gswb18 swb18 500
rsw19 gsw19 sw19 500
rswb19 gswb19 swb19 500
rsw20 gsw20 sw20 500
rswb20 gswb20 swb20 500
rsw21 gsw21 sw21 500
rswb21 gswb21 swb21 500
rsw22 gsw22 sw22 500
rswb22 gswb22 swb22 500
rsw23 gsw23 sw23 500
rswb23 gswb23 swb23 500
rsw24 gsw24 sw24 500
rswb24 gswb24 swb24 500
rsw25 gsw25 sw25 500
rswb25 gswb25 swb25 500
rsw26 gsw26 sw26 500
rswb26 gswb26 swb26 500
rsw27 gsw27 sw27 500
rswb27 gswb27 swb27 500
rsw28 gsw28 sw28 500
rswb28 gswb28 swb28 500
rsw29 gsw29 sw29 500
rswb29 gswb29 swb29 500
rsw30 gsw30 sw30 500
rswb30 gswb30 swb30 500

xarray avdd vbp vcp sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18 sw19 sw20 sw21 sw22 sw23 sw24 sw25 sw26 sw27 sw28 sw29 sw30 sw31 sw32 sw33 sw34 sw35 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18 swb19 swb20 swb21 swb22 swb23 swb24 swb25 swb26 swb27 swb28 swb29 swb30 swb31 swb32 swb33 swb34 swb35 out dump bramp_array

.control
dc vsel 0 30 1
let cell_ua = i(vout) * 1e6
let unary_mean_ua = mean(cell_ua)
let unary_sigma_pct = 100 * sqrt(mean((cell_ua - unary_mean_ua)^2)) / unary_mean_ua
let unary_spread_pct = 100 * (vecmax(cell_ua) - vecmin(cell_ua)) / unary_mean_ua
print unary_mean_ua unary_sigma_pct unary_spread_pct
alter vsel dc=0
dc vshift 0 1m 1m
let unary_gm_over_id = (i(vout)[0] - i(vout)[1]) / i(vout)[0] / 1m
print unary_gm_over_id
.endc
.end
