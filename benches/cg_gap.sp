* Clock phase non-overlap of the drawn clock generator

* benches/clockgen.sp on the drawn clock generator, the core, bias and trim DAC on their
* schematics as its load. signoff/nsh_clockgen.toml lists only the clock generator, so this deck
* includes the neighbours' schematics itself: a listed neighbour without a layout leaves the row
* unsigned.
.include ip/nsh_bootstrap.sp
.include ip/nsh_follower.sp
.include ip/nsh_bias.sp
.include ip/nsh_trimdac.sp
.include benches/clockgen.sp
