# LEF abstract of a block from its GDS: Magic in batch mode, with GDS, CELL and PINS in the
# environment; PINS lists name, direction and use of each port
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell
port makeall
foreach {name class use} $::env(PINS) {
    port $name class $class
    port $name use $use
}
lef write $::env(CELL).lef -hide
quit -noprompt
