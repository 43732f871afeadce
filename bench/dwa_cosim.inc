* DWA LOGIC
* The delays, with the 0.5 ns of dwa_logic in the deck, are near the kit's typical standard cells
* (clock to Q of sg13g2_dfrbp_1 about 0.25 ns, then the rotation gates). The 1 ns defaults of XSPICE
* put sel 2.7 ns behind the clock, after p2d has fallen, and would hide a pointer that moves on the
* rising edge.
* The first bit of each XSPICE vector is the top bit of its Verilog port.
.model dwa_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model dwa_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

adwa_in [rst clk q6 q5 q4 q3 q2 q1 q0]
+ [rst_bit clk_bit q6_bit q5_bit q4_bit q3_bit q2_bit q1_bit q0_bit] dwa_input
adwa [rst_bit clk_bit q6_bit q5_bit q4_bit q3_bit q2_bit q1_bit q0_bit]
+ [sel6_bit sel5_bit sel4_bit sel3_bit sel2_bit sel1_bit sel0_bit] dwa_logic
adwa_out [sel6_bit sel5_bit sel4_bit sel3_bit sel2_bit sel1_bit sel0_bit]
+ [sel6_drive sel5_drive sel4_drive sel3_drive sel2_drive sel1_drive sel0_drive] dwa_output

* OUTPUT BUFFERS
* The buffers run from their own supply, so the DWA's current stays out of the channel's power.
vdwa dwa_vdd 0 pwl(0 0 1u {vdd})
xbuf0 sel0_drive sel0 dwa_vdd 0 dwa_buffer
xbuf1 sel1_drive sel1 dwa_vdd 0 dwa_buffer
xbuf2 sel2_drive sel2 dwa_vdd 0 dwa_buffer
xbuf3 sel3_drive sel3 dwa_vdd 0 dwa_buffer
xbuf4 sel4_drive sel4 dwa_vdd 0 dwa_buffer
xbuf5 sel5_drive sel5 dwa_vdd 0 dwa_buffer
xbuf6 sel6_drive sel6 dwa_vdd 0 dwa_buffer

* Devices of sg13g2_buf_1
.subckt dwa_buffer in out vdd vss
xmn0 mid in vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xmp0 mid in vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xmn1 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xmp1 out mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends dwa_buffer
