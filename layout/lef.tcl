# Write the macro's LEF abstract from its GDS with Magic: its size, each labelled port as a pin on its
# own metal, and obstructions over the rest (-hide). Run from the project's root by `make lef`.
gds readonly true
gds read build/gds/diamble.gds
load diamble
select top cell
port makeall
lef write build/lef/diamble.lef -hide
quit -noprompt
