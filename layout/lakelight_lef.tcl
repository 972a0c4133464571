gds readonly true
gds read build/layout/lakelight.gds
load lakelight
select top cell

# every label of the top cell is a pin of the macro
port makeall
port VDD use power
port VSS use ground
lef write build/lef/lakelight.lef -hide
quit -noprompt
