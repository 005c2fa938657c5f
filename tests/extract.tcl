# flat extraction of one cell of a GDS file, for device counts
set gds $env(GORGEBIAS_GDS)
set cell $env(GORGEBIAS_CELL)
set out $env(GORGEBIAS_OUT)

gds read $gds
load $cell
extract path $out
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -p $out -o [file join $out $cell.spice]
quit -noprompt
