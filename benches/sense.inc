* ----------------------------------------------------------------------------
* sense.inc   bench copies of gm_cell devices
* ----------------------------------------------------------------------------

* Extraction renumbers the drawn cell's devices, so a bench cannot read them
* by name. Each copy below has the size of its original in gm_cell and
* takes the original's terminal voltages through unity VCVS, so its
* current, vds and vdsat are those of the original at a corner. A copy has
* no mismatch of its original, so it serves corner runs only.

* folding PMOS cascode, Mpcp or Mpcn
.subckt copy_fold s g d b
Es sc 0 s 0 1
Eg gc 0 g 0 1
Ed dc 0 d 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=1 m=4
.ends

* tail of one input pair, Mtaa to Mtbb
.subckt copy_tail d g
Eg gc 0 g 0 1
Ed dc 0 d 0 1
XM dc gc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=16
.ends

* NMOS output cascode, Mncp or Mncn
.subckt copy_ncasc d g s
Es sc 0 s 0 1
Eg gc 0 g 0 1
Ed dc 0 d 0 1
XM dc gc sc 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 nf=1 m=8
.ends

* replica tail Mrt and replica input Mri of gm_ctrl
.subckt copy_rtail d g
Eg gc 0 g 0 1
Ed dc 0 d 0 1
XM dc gc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 m=4
.ends

.subckt copy_rinput d g s
Es sc 0 s 0 1
Eg gc 0 g 0 1
Ed dc 0 d 0 1
XM dc gc sc 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 nf=1 m=1
.ends

* series element ME1p of ladder_rc
.subckt copy_element d g
Eg gc 0 g 0 1
Ed dc 0 d 0 1
XM dc gc 0 0 sky130_fd_pr__nfet_01v8 W=49.52 L=0.5 nf=8
.ends
