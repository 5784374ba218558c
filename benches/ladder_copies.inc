* ----------------------------------------------------------------------------
* ladder_copies.inc   bench copies of the ladder cells' devices
* ----------------------------------------------------------------------------

* Copies from sense.inc on every cell of derivedladder instance XF, whose
* outputs must be the bench nodes outp and outn.

* folding PMOS cascodes
Xfold_xg1_p xf.xg1.x1_fp xf.vbpc xf.v1p vdd copy_fold
Xfold_xg1_n xf.xg1.x1_fn xf.vbpc xf.v1n vdd copy_fold
Xfold_xg2_p xf.xg2.x1_fp xf.vbpc xf.v1p vdd copy_fold
Xfold_xg2_n xf.xg2.x1_fn xf.vbpc xf.v1n vdd copy_fold
Xfold_xg3_p xf.xg3.x1_fp xf.vbpc xf.i2p vdd copy_fold
Xfold_xg3_n xf.xg3.x1_fn xf.vbpc xf.i2n vdd copy_fold
Xfold_xg4_p xf.xg4.x1_fp xf.vbpc xf.v3p vdd copy_fold
Xfold_xg4_n xf.xg4.x1_fn xf.vbpc xf.v3n vdd copy_fold
Xfold_xg5_p xf.xg5.x1_fp xf.vbpc outp vdd copy_fold
Xfold_xg5_n xf.xg5.x1_fn xf.vbpc outn vdd copy_fold

* tails, unit A on ITUNE and unit B on tailb
Xtail_xg1_taa xf.xg1.x1_taa xf.it1 copy_tail
Xtail_xg1_tba xf.xg1.x1_tba xf.it1 copy_tail
Xtail_xg1_tab xf.xg1.x1_tab xf.xg1.tailb copy_tail
Xtail_xg1_tbb xf.xg1.x1_tbb xf.xg1.tailb copy_tail
Xtail_xg2_taa xf.xg2.x1_taa xf.it2 copy_tail
Xtail_xg2_tba xf.xg2.x1_tba xf.it2 copy_tail
Xtail_xg2_tab xf.xg2.x1_tab xf.xg2.tailb copy_tail
Xtail_xg2_tbb xf.xg2.x1_tbb xf.xg2.tailb copy_tail
Xtail_xg3_taa xf.xg3.x1_taa xf.it3 copy_tail
Xtail_xg3_tba xf.xg3.x1_tba xf.it3 copy_tail
Xtail_xg3_tab xf.xg3.x1_tab xf.xg3.tailb copy_tail
Xtail_xg3_tbb xf.xg3.x1_tbb xf.xg3.tailb copy_tail
Xtail_xg4_taa xf.xg4.x1_taa xf.it4 copy_tail
Xtail_xg4_tba xf.xg4.x1_tba xf.it4 copy_tail
Xtail_xg4_tab xf.xg4.x1_tab xf.xg4.tailb copy_tail
Xtail_xg4_tbb xf.xg4.x1_tbb xf.xg4.tailb copy_tail
Xtail_xg5_taa xf.xg5.x1_taa xf.it5 copy_tail
Xtail_xg5_tba xf.xg5.x1_tba xf.it5 copy_tail
Xtail_xg5_tab xf.xg5.x1_tab xf.xg5.tailb copy_tail
Xtail_xg5_tbb xf.xg5.x1_tbb xf.xg5.tailb copy_tail

* NMOS cascode of the input cell
Xcasc_xg1_p xf.v1p xf.vbnc xf.xg1.x1_kp copy_ncasc
