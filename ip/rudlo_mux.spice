.subckt rudlo_mux rx_p rx_n tone_p tone_n in_p in_n test vdd vss

* MODE INVERTER
Xinv_n test_b test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv_p test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MISSION PATH
* At a common mode of 0.65 to 0.8 V the NMOS carries the signal, because the PMOS
* body sits at vdd and its channel only opens above about 0.9 V.
Xrx_np rx_p test_b in_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um, Ron near 80 ohm at tt
Xrx_pp rx_p test in_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrx_nn rx_n test_b in_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrx_pn rx_n test in_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TEST PATH
Xtone_np tone_p test in_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtone_pp tone_p test_b in_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtone_nn tone_n test in_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtone_pn tone_n test_b in_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cwire_in_p in_p vss 5f
Cwire_in_n in_n vss 5f
Cwire_test_b test_b vss 3f

.ends rudlo_mux
