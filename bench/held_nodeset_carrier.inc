* Operating point steered to the held regulated state
* The defaults are the typical state at VRECT 1.45 V. The held run of
* carrier_run.inc replaces them with the same die's own state.
.param ns_bgr_va = 0.6196 ns_bgr_vb = 0.6195 ns_bgr_pg = 0.5289 ns_bgr_od = 0.5501 ns_bgr_tail = 0.1106
.param ns_bgr_nt = 0.4943 ns_bgr_nb = 0.5539 ns_bgr_su = 0 ns_bgr_sub = 1.45 ns_bgr_pk = 1.4384
.param ns_bgr_vc = 1.0633 ns_bgr_tap = 0.6254 ns_bgr_co = 1.4168 ns_bgr_fo = 1.4431 ns_bgr_tm = 0
.param ns_bgr_td = 1.45 ns_bgr_tdb = 0 ns_bgr_sa = 1.2517 ns_bgr_sb = 1.2517 ns_bgr_so = 1.2517
.param ns_bgr_sla = 1.2548 ns_bgr_slb = 1.2549 ns_bgr_sp = 1.45 ns_bgr_ct = 0.1483 ns_bgr_cma = 1.0880
.param ns_bgr_ft = 0.1185 ns_bgr_fma = 1.0720
.param ns_ldo_gate = 0.5799 ns_ldo_left = 0.5716 ns_ldo_right = 0.5596 ns_ldo_mirror = 0.4075 ns_ldo_tail = 0.9434
.param ns_pgc_div = 0.6377 ns_pgc_mir = 0.4988 ns_pgc_out1 = 0.9875 ns_pgc_out2 = 0 ns_pgc_tail = 1.0360
.param ns_pgc_tailo = 1.0001 ns_pgc_miro = 0.5024 ns_pgc_out1o = 0.1549 ns_pgc_ovok = 1.45 ns_pgc_uvok = 1.45
.param ns_top_vref = 0.6000 ns_top_ib_ldo = 0.4565 ns_top_ib_cmp = 0.9573 ns_top_ref_ok = 1.45 ns_vreg = 1.2271

.nodeset v(xdut.xreg.xbgr.va) = {ns_bgr_va} v(xdut.xreg.xbgr.vb) = {ns_bgr_vb} v(xdut.xreg.xbgr.pg) = {ns_bgr_pg}
.nodeset v(xdut.xreg.xbgr.od) = {ns_bgr_od} v(xdut.xreg.xbgr.tail) = {ns_bgr_tail} v(xdut.xreg.xbgr.nt) = {ns_bgr_nt}
.nodeset v(xdut.xreg.xbgr.nb) = {ns_bgr_nb} v(xdut.xreg.xbgr.su) = {ns_bgr_su} v(xdut.xreg.xbgr.sub) = {ns_bgr_sub}
.nodeset v(xdut.xreg.xbgr.pk) = {ns_bgr_pk} v(xdut.xreg.xbgr.vc) = {ns_bgr_vc} v(xdut.xreg.xbgr.tap) = {ns_bgr_tap}
.nodeset v(xdut.xreg.xbgr.co) = {ns_bgr_co} v(xdut.xreg.xbgr.fo) = {ns_bgr_fo} v(xdut.xreg.xbgr.tm) = {ns_bgr_tm}
.nodeset v(xdut.xreg.xbgr.td) = {ns_bgr_td} v(xdut.xreg.xbgr.tdb) = {ns_bgr_tdb} v(xdut.xreg.xbgr.sa) = {ns_bgr_sa}
.nodeset v(xdut.xreg.xbgr.sb) = {ns_bgr_sb} v(xdut.xreg.xbgr.so) = {ns_bgr_so} v(xdut.xreg.xbgr.sla) = {ns_bgr_sla}
.nodeset v(xdut.xreg.xbgr.slb) = {ns_bgr_slb} v(xdut.xreg.xbgr.sp) = {ns_bgr_sp} v(xdut.xreg.xbgr.ct) = {ns_bgr_ct}
.nodeset v(xdut.xreg.xbgr.cma) = {ns_bgr_cma} v(xdut.xreg.xbgr.ft) = {ns_bgr_ft} v(xdut.xreg.xbgr.fma) = {ns_bgr_fma}
.nodeset v(xdut.xreg.xldo.gate) = {ns_ldo_gate} v(xdut.xreg.xldo.left) = {ns_ldo_left} v(xdut.xreg.xldo.right) = {ns_ldo_right}
.nodeset v(xdut.xreg.xldo.mirror) = {ns_ldo_mirror} v(xdut.xreg.xldo.tail) = {ns_ldo_tail}
.nodeset v(xdut.xreg.xpgc.div) = {ns_pgc_div} v(xdut.xreg.xpgc.mir) = {ns_pgc_mir} v(xdut.xreg.xpgc.out1) = {ns_pgc_out1}
.nodeset v(xdut.xreg.xpgc.out2) = {ns_pgc_out2} v(xdut.xreg.xpgc.tail) = {ns_pgc_tail} v(xdut.xreg.xpgc.tailo) = {ns_pgc_tailo}
.nodeset v(xdut.xreg.xpgc.miro) = {ns_pgc_miro} v(xdut.xreg.xpgc.out1o) = {ns_pgc_out1o} v(xdut.xreg.xpgc.ovok) = {ns_pgc_ovok}
.nodeset v(xdut.xreg.xpgc.uvok) = {ns_pgc_uvok}
.nodeset v(xdut.xreg.vref) = {ns_top_vref} v(xdut.xreg.ib_ldo) = {ns_top_ib_ldo} v(xdut.xreg.ib_cmp) = {ns_top_ib_cmp}
.nodeset v(xdut.xreg.ref_ok) = {ns_top_ref_ok} v(vreg) = {ns_vreg}
