# The column macro's LEF from its GDS: magic -dnull -noconsole -rcfile MAGICRC tools/write_lef.tcl
# Read-only GDS keeps the kit's layers as drawn. -hide covers the inside with
# obstructions and -pinonly keeps each PIN to its pin shape, so only the pins
# are open to the chip's router.
gds readonly true
gds read build/gds/column.gds
load column
select top cell
lef write build/lef/column.lef -hide -pinonly
quit -noprompt
