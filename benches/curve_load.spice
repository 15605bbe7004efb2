* Stepped bench load on VOUT for the load curve: five units of about 5 mA, one more every {hold} from {t_load}
* Each unit is a kit poly resistor switched by a kit NMOS, its gate driven to 5 V through 1 kohm.
vload vout load_bus 0

xrload1 load_bus unit1 sky130_fd_pr__res_generic_po w=2 l=37
xswitch1 unit1 gate1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
vgate1 gate1_s 0 pwl(0 0 {t_load} 0 {t_load + 100n} 5)
rgate1 gate1_s gate1 1k

xrload2 load_bus unit2 sky130_fd_pr__res_generic_po w=2 l=37
xswitch2 unit2 gate2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
vgate2 gate2_s 0 pwl(0 0 {t_load + hold} 0 {t_load + hold + 100n} 5)
rgate2 gate2_s gate2 1k

xrload3 load_bus unit3 sky130_fd_pr__res_generic_po w=2 l=37
xswitch3 unit3 gate3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
vgate3 gate3_s 0 pwl(0 0 {t_load + 2 * hold} 0 {t_load + 2 * hold + 100n} 5)
rgate3 gate3_s gate3 1k

xrload4 load_bus unit4 sky130_fd_pr__res_generic_po w=2 l=37
xswitch4 unit4 gate4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
vgate4 gate4_s 0 pwl(0 0 {t_load + 3 * hold} 0 {t_load + 3 * hold + 100n} 5)
rgate4 gate4_s gate4 1k

xrload5 load_bus unit5 sky130_fd_pr__res_generic_po w=2 l=37
xswitch5 unit5 gate5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
vgate5 gate5_s 0 pwl(0 0 {t_load + 4 * hold} 0 {t_load + 4 * hold + 100n} 5)
rgate5 gate5_s gate5 1k
