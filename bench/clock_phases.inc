* CLOCK GENERATOR AND PHASE LOADS
* clk is low at the operating point, in phase 2, and rises at once. The caps stand in for the
* switches of the rest of the channel.
vclk clks 0 pulse(0 {vdd} 0 200p 200p {period/2 - 200p} {period})
rclk clks clk 50
vrst rst 0 0
xclock vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb ckq rstd rstdb clock_gen
xlp1 p1 0 cap_cmim w=10u l=10u
xlp1b p1b 0 cap_cmim w=10u l=10u
xlp2 p2 0 cap_cmim w=10u l=10u
xlp2b p2b 0 cap_cmim w=10u l=10u
xlp1d p1d 0 cap_cmim w=14u l=14u
xlp1db p1db 0 cap_cmim w=14u l=14u
xlp2d p2d 0 cap_cmim w=16u l=16u
xlp2db p2db 0 cap_cmim w=16u l=16u
xlrst rstd 0 cap_cmim w=5.7u l=5.7u
xlrstb rstdb 0 cap_cmim w=5.7u l=5.7u
