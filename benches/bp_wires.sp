* Wires between the variant's blocks

* Estimated loads of the top-level wires that join the variant's blocks, for the benches that
* place the blocks at their own top level (tb_noshold_bp.sp). The blocks are not drawn yet: the
* estimates follow noshold's drawn macro, whose phase lines came to 0.7 to 0.9 fF against a 30 fF
* budget, and are kept at the budgets.

* phase lines, clock generator to the core
cwire_phi1e phi1e vss 30f
cwire_phi1  phi1  vss 30f
cwire_phi1b phi1b vss 30f
cwire_phi2  phi2  vss 30f
cwire_phi2b phi2b vss 30f
cwire_phih  phih  vss 30f
cwire_phihb phihb vss 30f
cwire_phir  phir  vss 30f
cwire_phirb phirb vss 30f

* OTA inputs and outputs, core to OTA
cwire_bp    bp    vss 20f
cwire_bn    bn    vss 20f
cwire_outp  outp  vss 20f
cwire_outn  outn  vss 20f

* DAC lines into the OTA's first stage
cwire_trimp trimp vss 20f
cwire_trimn trimn vss 20f

* references and bias lines, bias block to the core and the OTA
cwire_vcmi  vcmi  vss 30f
cwire_vocm  vocm  vss 30f
cwire_vbp   vbp   vss 30f
cwire_vcp   vcp   vss 30f
cwire_vbn   vbn   vss 30f
cwire_vfr   vfr   vss 30f
cwire_vb_n  vb_n  vss 5f
cwire_pd    pd    vss 30f
