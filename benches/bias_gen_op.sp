bias_gen operating point across ITUNE
* ----------------------------------------------------------------------------
* bias_gen_op.sp   bias_gen currents and voltages across ITUNE
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

.include ../build/netlist/bias_gen.wl.spice

* ----------------------------------------------------------------------------
* Loaded copy
* ----------------------------------------------------------------------------

VDD1  vdd1 0 {supply}
IREF1 0 iref1 dc 10u
ITUN1 0 itune1 dc 60u

X1 iref1 itune1 0 0 vcm1 vbpc1 vbnc1 rsel1 pdown1
+ t1 t2 t3 t4 t5 b1 b2 b3 b4 b5
+ vdd1 0 ise1 0 mit61 mit71 mib61 mib71 mib81 gib1 bias_gen

* series-element bias into a replica-like load
VSE1 ise1 0 0.8

* cell inputs
VT1 t1 dt1 0
VT2 t2 dt2 0
VT3 t3 dt3 0
VT4 t4 dt4 0
VT5 t5 dt5 0
VB1 b1 db1 0
VB2 b2 db2 0
VB3 b3 db3 0
VB4 b4 db4 0
VB5 b5 db5 0
XLT1 dt1 dt1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLT2 dt2 dt2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLT3 dt3 dt3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLT4 dt4 dt4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLT5 dt5 dt5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLB1 db1 db1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLB2 db2 db2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLB3 db3 db3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLB4 db4 db4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLB5 db5 db5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate loads
XCBP vbpc1 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XCBN vbnc1 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* cell cascodes on VBPC and VBNC, fed from their own supply
VPRB  vprb 0 {supply}
VOUTP outp 0 1.0
XCPA  outp vbpc1 cpa vprb sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPB  outp vbpc1 cpb vprb sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ICPA  vprb cpa 20u
ICPB  vprb cpb 80u
XCNA  outp vbnc1 cna 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCNB  outp vbnc1 cnb 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
ICNA  cna 0 10u
ICNB  cnb 0 80u

* ----------------------------------------------------------------------------
* Copy with outputs held at a fixed voltage
* ----------------------------------------------------------------------------

VDD2  vdd2 0 {supply}
IREF2 0 iref2 dc 10u
ITUN2 0 itune2 dc 60u
VOUT  vout 0 0.5

X2 iref2 itune2 0 0 vcm2 vbpc2 vbnc2 rsel2 pdown2
+ u1 u2 u3 u4 u5 c1 c2 c3 c4 c5
+ vdd2 0 ise2 0 mit62 mit72 mib62 mib72 mib82 gib2 bias_gen
VSE2 ise2 0 0.8

VU1 u1 vout 0
VU2 u2 vout 0
VU3 u3 vout 0
VU4 u4 vout 0
VU5 u5 vout 0
VC1 c1 vout 0
VC2 c2 vout 0
VC3 c3 vout 0
VC4 c4 vout 0
VC5 c5 vout 0
XCBP2 vbpc2 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XCBN2 vbnc2 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit
save v(vdd1) v(vcm1) v(vbpc1) v(vbnc1) i(VDD1) v(cpa) v(cpb) v(cna) v(cnb)
+ i(VT1) i(VT2) i(VT3) i(VT4) i(VT5) i(VB1) i(VB2) i(VB3) i(VB4) i(VB5)
+ i(VU1) i(VU2) i(VU3) i(VU4) i(VU5) i(VC1) i(VC2) i(VC3) i(VC4) i(VC5)

foreach itune 2 20 60
  let value = $itune * 1e-6
  alter ITUN1 dc = $&value
  alter ITUN2 dc = $&value

  * outputs at 0.5 V, then 0.8 V
  foreach vout 0.5 0.8
    alter VOUT dc = $vout
    destroy all
    let valid = 0
    op
    let valid = v(vdd1) gt 0
    if valid = 0
      echo "error: no operating point at itune $itune u, vout $vout"
      quit 1
    end
    let quarter = $itune * 1e-6 / 4
    let worst_t = 0
    let worst_b = 0
    foreach k 1 2 3 4 5
      let err_t = abs(i(VU{$k}) / quarter - 1) * 100
      let err_b = abs(i(VC{$k}) / 5.5e-6 - 1) * 100
      if err_t gt worst_t
        let worst_t = err_t
      end
      if err_b gt worst_b
        let worst_b = err_b
      end
    end
    let margin = 1
    foreach k 1 2 3 4 5
      foreach device xmpt xmptc xmpib xmpibc
        let vds = -1
        let vdsat = 0
        let vds = abs(@m.x2.{$device}{$k}.msky130_fd_pr__pfet_01v8_lvt[vds])
        let vdsat = abs(@m.x2.{$device}{$k}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        if vds - vdsat lt margin
          let margin = vds - vdsat
        end
      end
    end
    let margin = margin * 1000
    let tag = $vout * 10
    echo "sat_margin_mv_i{$itune}_v0$&tag = $&margin"
    echo "itune_err_pct_i{$itune}_v0$&tag = $&worst_t"
    echo "ibias_err_pct_i{$itune}_v0$&tag = $&worst_b"
  end

  * loaded copy, from the last run
  let sum = 0
  foreach k 1 2 3 4 5
    let it = i(VT{$k}) * 1e6
    let ib = i(VB{$k}) * 1e6
    let sum = sum + it + ib
    echo "itune{$k}_ua_i{$itune} = $&it"
    echo "ibias{$k}_ua_i{$itune} = $&ib"
  end
  let vcm = v(vcm1)
  let vbpc = v(vbpc1)
  let vbnc = v(vbnc1)
  let drop = v(vdd1) - vbpc
  let idd = -i(VDD1) * 1e6 - sum
  let path = -1
  let path = abs(@m.x1.xmpt0.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
  echo "vcm_v_i{$itune} = $&vcm"
  echo "vbpc_v_i{$itune} = $&vbpc"
  echo "vbpc_drop_v_i{$itune} = $&drop"
  echo "vbnc_v_i{$itune} = $&vbnc"
  echo "idd_ua_i{$itune} = $&idd"
  echo "itune_path_ua_i{$itune} = $&path"
end

* room left under the cell cascodes, from the last run
let source_20u = v(vdd1) - v(cpa)
let source_80u = v(vdd1) - v(cpb)
let sink_10u = v(cna)
let sink_80u = v(cnb)
echo "pmos_source_vsd_v_20u = $&source_20u"
echo "pmos_source_vsd_v_80u = $&source_80u"
echo "nmos_sink_vds_v_10u = $&sink_10u"
echo "nmos_sink_vds_v_80u = $&sink_80u"

quit 0
.endc

.end
