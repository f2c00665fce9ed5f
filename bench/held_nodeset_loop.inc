* Operating point steered to the held regulated state
* The defaults are the typical state at VRECT 1.45 V. The woken run of
* the loop deck replaces them with the same die's own state.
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
.param ns_vrect = 1.45

.nodeset v(xbgr.va) = {ns_bgr_va} v(xbgr.vb) = {ns_bgr_vb} v(xbgr.pg) = {ns_bgr_pg}
.nodeset v(xbgr.od) = {ns_bgr_od} v(xbgr.tail) = {ns_bgr_tail} v(xbgr.nt) = {ns_bgr_nt}
.nodeset v(xbgr.nb) = {ns_bgr_nb} v(xbgr.su) = {ns_bgr_su} v(xbgr.sub) = {ns_bgr_sub}
.nodeset v(xbgr.pk) = {ns_bgr_pk} v(xbgr.vc) = {ns_bgr_vc} v(xbgr.tap) = {ns_bgr_tap}
.nodeset v(xbgr.co) = {ns_bgr_co} v(xbgr.fo) = {ns_bgr_fo} v(xbgr.tm) = {ns_bgr_tm}
.nodeset v(xbgr.td) = {ns_bgr_td} v(xbgr.tdb) = {ns_bgr_tdb} v(xbgr.sa) = {ns_bgr_sa}
.nodeset v(xbgr.sb) = {ns_bgr_sb} v(xbgr.so) = {ns_bgr_so} v(xbgr.sla) = {ns_bgr_sla}
.nodeset v(xbgr.slb) = {ns_bgr_slb} v(xbgr.sp) = {ns_bgr_sp} v(xbgr.ct) = {ns_bgr_ct}
.nodeset v(xbgr.cma) = {ns_bgr_cma} v(xbgr.ft) = {ns_bgr_ft} v(xbgr.fma) = {ns_bgr_fma}
.nodeset v(xldo.gate) = {ns_ldo_gate} v(xldo.left) = {ns_ldo_left} v(xldo.right) = {ns_ldo_right}
.nodeset v(xldo.mirror) = {ns_ldo_mirror} v(xldo.tail) = {ns_ldo_tail}
.nodeset v(xpgc.div) = {ns_pgc_div} v(xpgc.mir) = {ns_pgc_mir} v(xpgc.out1) = {ns_pgc_out1}
.nodeset v(xpgc.out2) = {ns_pgc_out2} v(xpgc.tail) = {ns_pgc_tail} v(xpgc.tailo) = {ns_pgc_tailo}
.nodeset v(xpgc.miro) = {ns_pgc_miro} v(xpgc.out1o) = {ns_pgc_out1o} v(xpgc.ovok) = {ns_pgc_ovok}
.nodeset v(xpgc.uvok) = {ns_pgc_uvok}
.nodeset v(vref) = {ns_top_vref} v(ib_ldo) = {ns_top_ib_ldo} v(ib_cmp) = {ns_top_ib_cmp}
.nodeset v(ref_ok) = {ns_top_ref_ok} v(vreg) = {ns_vreg} v(vrect) = {ns_vrect}
