* Input-core devices alone at the amplifier's operating point

* Each device below is a copy of one emi_core device, driven by ideal copies of
* the nets around it, so its current, margins and small-signal values can be
* read whether the core and the tail source are schematics or extracted layouts.
* Sizes must equal cells/emi_core.sch and cells/stage1_load.sch
* (tests/test_core_probes.py compares them).

* copies of the nets (INN is OUT in every rig at DC)
EP_VDD p_vdd 0 vdd 0 1
EP_INP p_inp 0 inp 0 1
EP_INN p_inn 0 out 0 1
EP_G1 p_g1 0 xdut.g1 0 1
EP_G2 p_g2 0 xdut.g2 0 1
EP_NS p_ns 0 xdut.ns 0 1
EP_TAIL p_tail 0 xdut.tail 0 1
EP_PB p_pb 0 xdut.pb 0 1
EP_D1 p_d1 0 xdut.d1 0 1
EP_D2 p_d2 0 xdut.d2 0 1

* followers
xprobe_mf1 p_vdd p_inn p_g1 0 sg13_hv_nmos w=400u l=1u ng=20
xprobe_mf2 p_vdd p_inp p_g2 0 sg13_hv_nmos w=400u l=1u ng=20

* sinks
xprobe_ms1 p_g1 p_ns 0 0 sg13_hv_nmos w=200u l=2u ng=8
xprobe_ms2 p_g2 p_ns 0 0 sg13_hv_nmos w=200u l=2u ng=8

* pair
xprobe_mp1 p_d1 p_g1 p_tail p_tail sg13_hv_pmos w=150u l=2u ng=10
xprobe_mp2 p_d2 p_g2 p_tail p_tail sg13_hv_pmos w=150u l=2u ng=10

* tail source
xprobe_mt p_tail p_pb p_vdd p_vdd sg13_hv_pmos w=100u l=1u ng=10

* mirror
xprobe_m3 p_d1 p_d1 0 0 sg13_hv_nmos w=140u l=8u ng=10
xprobe_m4 p_d2 p_d1 0 0 sg13_hv_nmos w=140u l=8u ng=10

* balance capacitors, for their values only
xprobe_cb2 p_g2 p_inp cap_cmim w=80e-6 l=84e-6
xprobe_ct2 p_tail p_g2 cap_cmim w=25.8e-6 l=25.8e-6
xprobe_cg2 p_g2 0 cap_cmim w=25.8e-6 l=25.8e-6
