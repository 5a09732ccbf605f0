* two cells of a small array as Magic writes them, for tests/test_merge_fingers.py
.subckt pair avdd vbp out
+ dump
X0 xa_src vbp avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=8u pre_layout=0
X1 avdd vbp xa_src avdd sg13_hv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=8e-06 pre_layout=0
X2 xb_src vbp avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=8u pre_layout=0
X3 out vcp xa_src avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1u pre_layout=0
X4 dump vcp xb_src avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1u pre_layout=0
X5 avdd avdd avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u pre_layout=0
X6 avdd avdd avdd avdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u pre_layout=0
X7 xc_float xc_float xc_float xc_float sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u pre_layout=0
C0 avdd out 4.07541e-14
C1 avdd dump 9.15139e-14
C2 xa_src vbp 1.2e-15
C3 xb_src vbp 1.19e-15
C4 xa_src xb_src 3.1e-17
C5 vcp avdd 2.5e-15
C6 xc_float avdd 4e-17
.ends pair
