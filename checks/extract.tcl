# ==============================================================================
# extract.tcl  flat Magic extraction of a built layout
# ==============================================================================

# Magic takes no arguments after its script, so the layout, its top cell and
# the extraction to write come in the environment as GDS, CELL and EXT.
proc fail {message} {
    puts stderr "extract: $message"
    exit 1
}

foreach name {GDS CELL EXT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds  [file normalize $::env(GDS)]
set cell $::env(CELL)
set ext  [file normalize $::env(EXT)]
if {![file readable $gds]} {
    fail "no layout $gds"
}

# Layout
if {[catch {gds read $gds} message]} {
    fail "$gds: $message"
}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$gds holds no cell $cell"
}

# The cell is flattened first, so that every device, node and coupling
# capacitor lies in one file with its position in the top cell.
load $cell
select top cell
set flat ${cell}_flat
flatten $flat
load $flat

# Extraction
set folder [file dirname $ext]
file mkdir $folder
cd $folder
file delete -force $flat.ext
extract style ngspice()
extract do all
extract all
if {![file exists $flat.ext]} {
    fail "Magic wrote no extraction of $cell"
}
file rename -force $flat.ext $ext
puts "extract: wrote $ext"
quit -noprompt
