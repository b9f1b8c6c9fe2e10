# LEF abstract of a drawn cell
# Run by `make lef` through Magic with the kit's rc file; LEF_GDS, LEF_CELL and LEF_OUT name the
# layout, its top cell and the abstract to write. The GDS is read as it is (readonly), so that
# the kit's PCell layers stay as drawn.
gds readonly true
gds read $env(LEF_GDS)
load $env(LEF_CELL)
select top cell
lef write $env(LEF_OUT) -hide
quit -noprompt
