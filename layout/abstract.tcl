# LEF abstract of the switch core, from the layout that sucre_core.tcl saved

# -hide covers all but the pins with obstructions, so the level above routes nothing across
# the switch below met5.
cd build/layout
load sucre_core -silent
lef write sucre_core -hide
quit -noprompt
