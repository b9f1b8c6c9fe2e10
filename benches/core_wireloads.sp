* Estimated wire loads of the core

* Bench-level capacitors on the nets of the instance xcore of benches/tb_noshold.sp, the estimates
* that ip/nsh_bootstrap.sp, ip/nsh_core.sp and ip/nsh_follower.sp held before the core was drawn.
* noshold/trim.py adds them to the trim tester's simulated part alone, which stays on the
* schematic, whenever ip/ no longer holds them.

* switch gate, boost top plate and bottom plate (Metal1 and Metal2, about 20 um each)
cwgp   xcore.xswp.g   vss 5f
cwgn   xcore.xswn.g   vss 5f
cwctp  xcore.xswp.ct  vss 3f
cwctn  xcore.xswn.ct  vss 3f
cwcbp  xcore.xswp.cb  vss 3f
cwcbn  xcore.xswn.cb  vss 3f

* hold nodes (switch to capacitor to follower, 30 um)
cwhp   xcore.hp       vss 5f
cwhn   xcore.hn       vss 5f

* follower outputs (Metal2, about 40 um)
cwoutp outp           vss 6f
cwoutn outn           vss 6f
