.subckt clock_gen vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb ckq rstd rstdb

* INPUT BUFFERS
xm1 clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the 50 ohm clock line
xm2 clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for a centred threshold
xm3 clk_p clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one NOR input
xm4 clk_p clk_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset is static, small gates
xm6 rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 rst_c rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 rst_c rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHASE 1
xm9 p1_go clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feedback from p2d keeps p1 off until p2d is low
xm10 p1_go p2d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 p1_go_mid clk_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; series pair, four times the NMOS
xm12 p1_go p2d p1_go_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xm13 p1_go_b p1_go vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same stages as the p1d path, so only the RC differs
xm14 p1_go_b p1_go vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm15 p1_edge p1_go_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stands in for the p1d receiver
xm16 p1_edge p1_go_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm17 p1_edge_mid p1_edge vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; p1 rises with p1d, widening the gap after p2d
xm18 p1_edge_b p1d_edge p1_edge_mid vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm19 p1_edge_b p1_edge vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm20 p1_edge_b p1d_edge vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm21 p1_edge_c p1_edge_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fanout of three into the p1b driver
xm22 p1_edge_c p1_edge_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm23 p1 p1_edge_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u ; 170 fF line under 300 ps at ss_cold
xm24 p1 p1_edge_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.55p ad=1.7p ps=17.04u pd=11.36u
xm25 p1b p1_edge_c vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
xm26 p1b p1_edge_c vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.55p ad=1.7p ps=17.04u pd=11.36u

* PHASE 1 BOTTOM-PLATE DELAY
xm27 p1d_rc_in p1_go vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stiff against the 11 kohm RC
xm28 p1d_rc_in p1_go vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr1 p1d_rc_in p1d_rc vss rppd w=0.5u l=21u b=0 ; RC sets p1 to p1d, only +-20 % over corners
xc1 p1d_rc vss cap_cmim w=5.3u l=5.3u ; 0.7 ns at tt with the receiver
xm29 p1d_edge p1d_rc vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.3u for lower VT, so the slow RC edge still switches it fast at ss_cold
xm30 p1d_edge p1d_rc vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xm31 p1d_edge_b p1d_edge vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fanout of three into the 30u driver
xm32 p1d_edge_b p1d_edge vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm33 p1d_edge_c p1d_edge_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm34 p1d_edge_c p1d_edge_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm35 p1d p1d_edge_b vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=1.53p ps=15.54u pd=10.36u ; 420 fF line under 300 ps at ss_cold
xm36 p1d p1d_edge_b vdd vdd sg13_lv_pmos w=21u l=0.13u ng=6 as=4.76p ad=3.57p ps=30.72u pd=23.04u
xm37 p1db p1d_edge_c vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=1.53p ps=15.54u pd=10.36u
xm38 p1db p1d_edge_c vdd vdd sg13_lv_pmos w=21u l=0.13u ng=6 as=4.76p ad=3.57p ps=30.72u pd=23.04u

* PHASE 2 AND STROBE
xm39 p2_go clk_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feedback from p1d keeps phase 2 off until p1d is low
xm40 p2_go p1d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm41 p2_go_mid clk_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xm42 p2_go p1d p2_go_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* The strobe ends a few nanoseconds after p2r rises, so the comparators' reset charge is drained
* by the summer's top-plate reset, which then has the rest of phase 2 to settle.
* strobe_on sits next to the output so that its slow edges never swing a floating stack node, which
* stopped the ss_cold quantizer bench with a time step too small.
xm43 ckq_b strobe_on ckq_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, twice the former inverter
xm104 ckq_mid p2_go vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm44 ckq_b p2_go vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strobe about 0.3 ns after p1d
xm103 ckq_b strobe_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm45 ckq ckq_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 110 fF strobe line
xm46 ckq ckq_b vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.105p ps=14.36u pd=7.18u
xm47 p2_rc_in p2_go vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stiff against the RC
xm48 p2_rc_in p2_go vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2 p2_rc_in p2_rc vss rppd w=0.5u l=30u b=0 ; RC holds p2 back from the strobe
xc2 p2_rc vss cap_cmim w=8u l=8u ; p1 to p2 near 2.8 ns at tt
xm49 p2_late p2_rc vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.3u as in the p1d receiver
xm50 p2_late p2_rc vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xm51 p2_edge_mid p2_go vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; delays the rise only, so p2 falls with ckq
xm52 p2_edge_b p2_late p2_edge_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm53 p2_edge_b p2_go vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm54 p2_edge_b p2_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm55 p2_edge_c p2_edge_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fanout of three into the p2b driver
xm56 p2_edge_c p2_edge_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm57 p2 p2_edge_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u ; 170 fF line
xm58 p2 p2_edge_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.55p ad=1.7p ps=17.04u pd=11.36u
xm59 p2b p2_edge_c vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.765p ps=10.36u pd=5.18u
xm60 p2b p2_edge_c vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.55p ad=1.7p ps=17.04u pd=11.36u

* PHASE 2 BOTTOM-PLATE DELAY
xm61 p2d_rc_in p2_edge_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stiff against the RC
xm62 p2d_rc_in p2_edge_c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3 p2d_rc_in p2d_rc vss rppd w=0.5u l=20u b=0 ; p2 to p2d near 1 ns at tt
xc3 p2d_rc vss cap_cmim w=5.3u l=5.3u
xm63 p2d_edge p2d_rc vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L 0.3u as in the p1d receiver
xm64 p2d_edge p2d_rc vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xm65 p2d_edge_b p2d_edge vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fanout of three into the 30u driver
xm66 p2d_edge_b p2d_edge vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm67 p2d_edge_c p2d_edge_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm68 p2d_edge_c p2d_edge_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
xm69 p2d p2d_edge_b vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=1.53p ps=15.54u pd=10.36u ; 420 fF line
xm70 p2d p2d_edge_b vdd vdd sg13_lv_pmos w=21u l=0.13u ng=6 as=4.76p ad=3.57p ps=30.72u pd=23.04u
xm71 p2db p2d_edge_c vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.295p ad=1.53p ps=15.54u pd=10.36u
xm72 p2db p2d_edge_c vdd vdd sg13_lv_pmos w=21u l=0.13u ng=6 as=4.76p ad=3.57p ps=30.72u pd=23.04u

* SUMMER RESET
* The chain starts from p2_go, not ckq, so p2r stays on after the strobe ends.
xm73 late1 p2_go vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak loaded stage, slows with the comparator
xm74 late1 p2_go vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc4 late1 vss cap_cmim w=6.5u l=6.5u ; sets 13 ns at ss_cold
xm75 late2 late1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm76 late2 late1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc5 late2 vss cap_cmim w=6.5u l=6.5u
xm77 late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm78 late3 late2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc6 late3 vss cap_cmim w=6.5u l=6.5u
xm79 late4 late3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm80 late4 late3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc7 late4 vss cap_cmim w=6.5u l=6.5u
xm81 late5 late4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm82 late5 late4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc8 late5 vss cap_cmim w=6.5u l=6.5u
xm83 late6 late5 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm84 late6 late5 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc9 late6 vss cap_cmim w=6.5u l=6.5u
xm85 late_b late6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; squares the slow chain edge
xm86 late_b late6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm87 late late_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm88 late late_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm89 p2r_edge_mid late vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; p2r ends with p2d
xm90 p2r_edge_b p2d_edge p2r_edge_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm91 p2r_edge_b late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm92 p2r_edge_b p2d_edge vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm93 p2r_edge_c p2r_edge_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the p2rb driver
xm94 p2r_edge_c p2r_edge_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm95 p2r p2r_edge_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 110 fF reset line
xm96 p2r p2r_edge_b vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.105p ps=14.36u pd=7.18u
xm97 p2rb p2r_edge_c vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm98 p2rb p2r_edge_c vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.105p ps=14.36u pd=7.18u

* STROBE END
xm105 late7 late vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two more chain stages after p2r rises
xm106 late7 late vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc10 late7 vss cap_cmim w=6.5u l=6.5u
xm107 late8 late7 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm108 late8 late7 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc11 late8 vss cap_cmim w=6.5u l=6.5u
xm109 strobe_on late8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; squares the slow chain edge
xm110 strobe_on late8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET DRIVERS
xm99 rstd rst_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 60 fF of reset switches
xm100 rstd rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm101 rstdb rst_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm102 rstdb rst_c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xcw1 p1 vss cparasitic c=20f
xcw2 p1b vss cparasitic c=20f
xcw3 p2 vss cparasitic c=20f
xcw4 p2b vss cparasitic c=20f
xcw5 p1d vss cparasitic c=20f
xcw6 p1db vss cparasitic c=20f
xcw7 p2d vss cparasitic c=20f
xcw8 p2db vss cparasitic c=20f
xcw9 ckq vss cparasitic c=10f
xcw10 p2r vss cparasitic c=10f
xcw11 p2rb vss cparasitic c=10f
xcw12 rstd vss cparasitic c=10f
xcw13 rstdb vss cparasitic c=10f
xcw14 p1d_rc vss cparasitic c=2f
xcw15 p2_rc vss cparasitic c=2f
xcw16 p2d_rc vss cparasitic c=2f
.ends clock_gen
