# the cell and its GDS come from the environment, since Magic passes no arguments to a script
gds read $env(GDS)
load $env(CELL)
lef write $env(CELL).lef
quit -noprompt
