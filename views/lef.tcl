# LEF abstract of a cell from its GDS

set cell $env(LEF_CELL)
set target $env(LEF_FILE)

# Read the cell with its pin labels as ports
gds readonly true
gds read build/gds/$cell.gds
load $cell
select top cell

# Hide the inside under one obstruction per layer, keeping the pins
lef write $target -hide
puts "wrote $target"
quit -noprompt
