# flat extraction of a GDS cell with its own labels, into $OUT/$CELL.spice
set gds $env(GDS)
set cell $env(CELL)
set out $env(OUT)

if {[catch {
    gds read $gds
    load $cell
    select top cell
    extract path $out
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -p $out -o [file join $out $cell.spice]
} message]} {
    puts "Error: $message"
}
quit -noprompt
