* ==== cmp_noise.sp ================================================================================
* comparator input-referred noise, an estimate from .noise
* ==================================================================================================

* ngspice has no periodic noise analysis and its devices are silent in transient: the noise is
* taken at a stable operating point of the integration phase, over the bandwidth 1/(2*t_int) of an
* integration that lasts t_int, which a transient in this deck measures.

* input-pair width: 32 in the design, 128 for the 4x check
.param wpair=32

* ---- sources -------------------------------------------------------------------------------------
.param cvdd={vdd} vddl={vdd}
VCVDD CVDD 0 {cvdd}
VVDDL VDDL 0 {vddl}
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- integration-phase point ---------------------------------------------------------------------
* Tail on (TAILG at VSS) and every reset switch on (RSTG at CVDD): DP/DN sit on the reset
* switches, QP/QN are held at VSS and the latch is inactive. The reset switches' own noise counts
* here although they are off while the comparator integrates, so the estimate reads high.
VINP INP 0 DC {vcm} AC 1
VINN INN 0 DC {vcm}
XN INP INN 0 CVDD DP DN QP QN CVDD 0 sadc_comp_core wp={wpair}

* ---- integration time ----------------------------------------------------------------------------
* the whole comparator strobed once at +0.1 LSB, from 4.8 pF top plates through 50 ohm
VCLK CLK_SRC 0 PULSE(0 {vddl} 5n 0.2n 0.2n 31n 62.5n)
XBCK CLK_SRC 0 0 VDDL VDDL CLK sky130_fd_sc_hd__buf_2
CTP TP 0 4.8p
CTN TN 0 4.8p
RTP TP_SRC TP 50
RTN TN_SRC TN 50
VTP TP_SRC 0 {vcm+0.117m}
VTN TN_SRC 0 {vcm-0.117m}
XT TP TN CLK OP ON CVDD 0 sadc_comp wp={wpair}
XBO OP 0 0 VDDL VDDL OPB sky130_fd_sc_hd__buf_1
CBO OPB 0 2f

* ---- analysis ------------------------------------------------------------------------------------
* gear: a trapezoidal step hit 'timestep too small' at the clock's falling edge in this deck
.option method=gear

.control
set num_threads=1
set fs_lo = 1e3
foreach w 32 128
  alterparam wpair = $w
  reset
  * t_int: CKB falling through CVDD/2 (tail on) to QP rising through 0.1 V (regeneration)
  tran 5p 20n
  let half = v(cvdd)[0]/2
  meas tran t_ckb WHEN v(xt.ckb)=$&half FALL=1
  meas tran t_qp WHEN v(xt.qp)=0.1 RISE=1
  let t_int_ns = (t_qp - t_ckb)*1e9
  let fstop = 1/(2*(t_qp - t_ckb))
  let bw_ghz = fstop*1e-9
  set tint = "$&t_int_ns"
  set fstop = "$&fstop"
  set bw = "$&bw_ghz"
  op
  ac lin 1 1e6 1e6
  let gain_diff = real(v(dp)-v(dn))
  set gain = "$&gain_diff"
  * gain_diff is negative: INP up lowers DP's current
  noise v(dp,dn) vinp dec 40 $fs_lo $fstop
  let vn_mv = inoise_total*1e3
  set vn = "$&vn_mv"
  if $w = 32
    echo "t_int_ns = $tint"
    echo "bw_ghz = $bw"
    echo "gain_diff = $gain"
    echo "vn_rms_mv = $vn"
  else
    echo "t_int_4x_ns = $tint"
    echo "vn_4x_mv = $vn"
  end
end
echo "vn_rms_mv is an estimate from .noise at the integration-phase point: ngspice has no periodic noise analysis"
.endc
