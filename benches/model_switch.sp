* Switch runs of the model

* A deck body. noshold/model_bench.py writes the signoff header and the cells before it and the
* .control part after it, one track, hold and track for each input level, both sides at that
* level (vcm), no differential input.
.include benches/tb_noshold.sp
.param amp=0 vid=0

* probe currents into the hold nodes
* Bench-only, the same on both sides, -50 uA then +50 uA inside the second track phase (about
* 29 to 40 ns), zero before. Each level lasts 4.7 ns and is read 50 ps before its end. The
* pedestal is read in the first hold, before any probe current flows. The probe starts 2.8 ns
* after clk rises, since the switch gate rises up to 2.4 ns after it at ss_cold.
ipp 0 xcore.hp pwl(0 0 29.8n 0 29.9n -50u 34.5n -50u 34.6n 50u 39.3n 50u 39.4n 0)
ipn 0 xcore.hn pwl(0 0 29.8n 0 29.9n -50u 34.5n -50u 34.6n 50u 39.3n 50u 39.4n 0)

* gates, hold nodes, inputs, outputs and supply
.save v(inp) v(inn) v(xcore.xswp.g) v(xcore.xswn.g) v(xcore.hp) v(xcore.hn) v(outp) v(outn) v(vdd)
