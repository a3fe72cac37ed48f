* pudcyc reference ladder

.subckt ref_ladder vrefp vrefn vthp vthn vssa

* end dummies: both terminals on one node, so they carry no current
xdummytop vrefp vrefp vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xdummybottom vrefn vrefn vssa sky130_fd_pr__res_high_po w=1.41 l=85.5

* eight 20 kohm segments, 6.25 uA across 1.0 V; 1.41 um wide for 0.2 % matching
xr8 vrefp tap7 vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xr7 tap7 tap6 vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xr6 tap6 vthp vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xr5 vthp tap4 vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xr4 tap4 vthn vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xr3 vthn tap2 vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xr2 tap2 tap1 vssa sky130_fd_pr__res_high_po w=1.41 l=85.5
xr1 tap1 vrefn vssa sky130_fd_pr__res_high_po w=1.41 l=85.5

* tap decoupling: 0.5 pF on the 37.5 kohm of a tap is 19 ns, so a kick has settled
* to 0.5 % within 100 ns
xdecouplep vthp vssa sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdecouplen vthn vssa sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.ends ref_ladder
