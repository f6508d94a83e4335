* ==== logic_io.inc ================================================================================
* the logic in d_cosim with its kit I/O cells
* ==================================================================================================

* Kit cells are called by their full names and signoff supplies their netlists; a standalone run
* includes $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.
* Use one instance a deck: instances of one d_cosim library share its output-change table.
.subckt sadc_logic_io CLK RST_N RUN TEST CMP
+ SMP CMPCLK EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ CAL_EN CAL_POS CAL_NEG DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ VALID TAG1 TAG0 VDDL VSS params: vlogic={vddl} tout=0.3n
* vlogic: the bridges' level, VDDL's (the bench parameter vddl)
* tout: the logic's clock-to-output delay, before the output bridge and buffer

* ---- comparator input ----------------------------------------------------------------------------
* kit buf_1 on VDDL, as the logic's input gate (A VGND VNB VPB VPWR X)
Xicmp CMP VSS VSS VDDL VDDL cmp_b sky130_fd_sc_hd__buf_1
* flop D pin and wire, estimated
Ccmpb cmp_b VSS 3f

* ---- inputs to digital ---------------------------------------------------------------------------
* One threshold at half the supply, 10 ps: the analog edge (0.2 ns, or buf_1's) carries the delay.
Ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(RUN VSS) %vd(TEST VSS) %vd(cmp_b VSS)]
+ [d_clk d_rst_n d_run d_test d_cmp] sadc_logic_adc
.model sadc_logic_adc adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+ rise_delay=10p fall_delay=10p

* ---- logic ---------------------------------------------------------------------------------------
* Built by `make logic`. The output order is the one in rtl/sadc_logic_cosim.sv, which make logic
* checks. By default the delay is a kit dfxtp_1's clock-to-q at typical, not d_cosim's 1 ns default.
Alogic [d_clk d_rst_n d_run d_test d_cmp]
+ [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_valid d_tag1 d_tag0
+  d_smp d_cmpclk d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+  d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cal_en d_cal_pos d_cal_neg]
+ sadc_logic_dc
.model sadc_logic_dc d_cosim simulation="$ROOT/build/logic/sadc_logic_cosim.so"
+ delay={tout} queue_size=128 irreversible=1

* ---- digital to analog ---------------------------------------------------------------------------
* The bridge stands for the core logic's last gate and swings 0..vlogic with kit-like 0.2 ns
* edges; its default high of 1.0 V would sit at the buf_2's threshold.
.model sadc_logic_dac dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n
Aout [d_smp d_cmpclk d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cal_en d_cal_pos d_cal_neg]
+ [%vd(a_smp VSS) %vd(a_cmpclk VSS) %vd(a_en8 VSS) %vd(a_en7 VSS) %vd(a_en6 VSS) %vd(a_en5 VSS)
+  %vd(a_en4 VSS) %vd(a_en3 VSS) %vd(a_en2 VSS) %vd(a_en1 VSS) %vd(a_en0 VSS)
+  %vd(a_b8 VSS) %vd(a_b7 VSS) %vd(a_b6 VSS) %vd(a_b5 VSS) %vd(a_b4 VSS) %vd(a_b3 VSS)
+  %vd(a_b2 VSS) %vd(a_b1 VSS) %vd(a_b0 VSS) %vd(a_cal_en VSS) %vd(a_cal_pos VSS)
+  %vd(a_cal_neg VSS)] sadc_logic_dac
* DOUT, VALID and TAG leave through bridges only
Aread [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_valid d_tag1 d_tag0]
+ [%vd(DOUT9 VSS) %vd(DOUT8 VSS) %vd(DOUT7 VSS) %vd(DOUT6 VSS) %vd(DOUT5 VSS) %vd(DOUT4 VSS)
+  %vd(DOUT3 VSS) %vd(DOUT2 VSS) %vd(DOUT1 VSS) %vd(DOUT0 VSS) %vd(VALID VSS) %vd(TAG1 VSS)
+  %vd(TAG0 VSS)] sadc_logic_dac

* ---- output stage --------------------------------------------------------------------------------
* one kit buf_2 on VDDL a signal (A VGND VNB VPB VPWR X)
Xosmp    a_smp     VSS VSS VDDL VDDL SMP     sky130_fd_sc_hd__buf_2
Xocmpclk a_cmpclk  VSS VSS VDDL VDDL CMPCLK  sky130_fd_sc_hd__buf_2
Xoen8    a_en8     VSS VSS VDDL VDDL EN8     sky130_fd_sc_hd__buf_2
Xoen7    a_en7     VSS VSS VDDL VDDL EN7     sky130_fd_sc_hd__buf_2
Xoen6    a_en6     VSS VSS VDDL VDDL EN6     sky130_fd_sc_hd__buf_2
Xoen5    a_en5     VSS VSS VDDL VDDL EN5     sky130_fd_sc_hd__buf_2
Xoen4    a_en4     VSS VSS VDDL VDDL EN4     sky130_fd_sc_hd__buf_2
Xoen3    a_en3     VSS VSS VDDL VDDL EN3     sky130_fd_sc_hd__buf_2
Xoen2    a_en2     VSS VSS VDDL VDDL EN2     sky130_fd_sc_hd__buf_2
Xoen1    a_en1     VSS VSS VDDL VDDL EN1     sky130_fd_sc_hd__buf_2
Xoen0    a_en0     VSS VSS VDDL VDDL EN0     sky130_fd_sc_hd__buf_2
Xob8     a_b8      VSS VSS VDDL VDDL B8      sky130_fd_sc_hd__buf_2
Xob7     a_b7      VSS VSS VDDL VDDL B7      sky130_fd_sc_hd__buf_2
Xob6     a_b6      VSS VSS VDDL VDDL B6      sky130_fd_sc_hd__buf_2
Xob5     a_b5      VSS VSS VDDL VDDL B5      sky130_fd_sc_hd__buf_2
Xob4     a_b4      VSS VSS VDDL VDDL B4      sky130_fd_sc_hd__buf_2
Xob3     a_b3      VSS VSS VDDL VDDL B3      sky130_fd_sc_hd__buf_2
Xob2     a_b2      VSS VSS VDDL VDDL B2      sky130_fd_sc_hd__buf_2
Xob1     a_b1      VSS VSS VDDL VDDL B1      sky130_fd_sc_hd__buf_2
Xob0     a_b0      VSS VSS VDDL VDDL B0      sky130_fd_sc_hd__buf_2
Xocalen  a_cal_en  VSS VSS VDDL VDDL CAL_EN  sky130_fd_sc_hd__buf_2
Xocalpos a_cal_pos VSS VSS VDDL VDDL CAL_POS sky130_fd_sc_hd__buf_2
Xocalneg a_cal_neg VSS VSS VDDL VDDL CAL_NEG sky130_fd_sc_hd__buf_2

.ends sadc_logic_io
