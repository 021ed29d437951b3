* Written for the tests of scripts/layout_match.py in the form of the
* kit's net-only extraction: two units on IB at the centre, two on IRAW
* beside them, one shorted dummy at each end.
.SUBCKT cabvor_mirror
* device instance $1 r0 *1 0.0,10.0 sg13_lv_pmos
M$1 VDD VDD VDD VDD sg13_lv_pmos L=7.5u W=8u
* device instance $2 r0 *1 10.0,10.0 sg13_lv_pmos
M$2 IRAW VG \$11 VDD sg13_lv_pmos L=7.5u W=8u
* device instance $3 r0 *1 20.0,10.0 sg13_lv_pmos
M$3 IB VG \$12 VDD sg13_lv_pmos L=7.5u W=8u
* device instance $4 r0 *1 30.0,10.0 sg13_lv_pmos
M$4 \$13 VG IB VDD sg13_lv_pmos L=7.5u W=8u
* device instance $5 r0 *1 40.0,10.0 sg13_lv_pmos
M$5 IRAW VG \$14 VDD sg13_lv_pmos L=7.5u W=8u
* device instance $6 r0 *1 50.0,10.0 sg13_lv_pmos
M$6 VDD VDD VDD VDD sg13_lv_pmos L=7.5u W=8u
* device instance $7 r0 *1 10.0,0.0 sg13_lv_pmos
M$7 \$11 VG \$21 VDD sg13_lv_pmos L=7.5u W=8u
* device instance $8 r0 *1 20.0,0.0 sg13_lv_pmos
M$8 \$12 VG \$22 VDD sg13_lv_pmos L=7.5u W=8u
* device instance $9 r0 *1 30.0,0.0 sg13_lv_pmos
M$9 \$23 VG \$13 VDD sg13_lv_pmos L=7.5u W=8u
* device instance $10 r0 *1 40.0,0.0 sg13_lv_pmos
M$10 \$14 VG \$24 VDD sg13_lv_pmos L=7.5u W=8u
* device instance $11 r0 *1 10.0,-20.0 rppd
R$11 \$21 \$31 VDD rppd w=1u l=500u ps=0u b=0 m=1
* device instance $12 r0 *1 10.0,-40.0 rppd
R$12 \$31 VDD VDD rppd w=1u l=500u ps=0u b=0 m=1
* device instance $13 r0 *1 20.0,-20.0 rppd
R$13 \$22 \$32 VDD rppd w=1u l=500u ps=0u b=0 m=1
* device instance $14 r0 *1 20.0,-40.0 rppd
R$14 \$32 VDD VDD rppd w=1u l=500u ps=0u b=0 m=1
* device instance $15 r0 *1 30.0,-20.0 rppd
R$15 \$23 \$33 VDD rppd w=1u l=500u ps=0u b=0 m=1
* device instance $16 r0 *1 30.0,-40.0 rppd
R$16 \$33 VDD VDD rppd w=1u l=500u ps=0u b=0 m=1
* device instance $17 r0 *1 40.0,-20.0 rppd
R$17 \$24 \$34 VDD rppd w=1u l=500u ps=0u b=0 m=1
* device instance $18 r0 *1 40.0,-40.0 rppd
R$18 \$34 VDD VDD rppd w=1u l=500u ps=0u b=0 m=1
.ENDS cabvor_mirror
