* Wires between the macro's blocks

* Estimated loads of the top-level wires that join the four blocks, at their layout budgets, for the
* benches that place the blocks at their own top level (tb_noshold.sp). ip/noshold.sp holds
* instances only, being the macro's LVS source, so the estimates live here. Each block's own wiring
* is in its extracted netlist. The extracted macro (signoff/noshold_macro.toml) carries the drawn
* wires instead, and the design notes set them against these budgets.

* phase lines, clock generator to the core's centre
cwire_phi1  phi1  vss 30f
cwire_phi1b phi1b vss 30f
cwire_phi2  phi2  vss 30f
cwire_phi2b phi2b vss 30f

* DAC output lines, DAC to the core's outputs
cwire_outp  outp  vss 20f
cwire_outn  outn  vss 20f

* follower source bias, bias block to the core's centre
cwire_vb    vb    vss 30f

* estimates with no budget: the DAC bias line, and pd from the bottom edge to the clock generator
cwire_vb_n  vb_n  vss 5f
cwire_pd    pd    vss 30f
