gds readonly true
gds read build/layout/lakelight.gds
load lakelight
select top cell

# extraction, written beside the log
cd build/antenna
extract do local
extract no all
extract all

# The extraction's warnings are feedback entries too, so they are cleared to leave only the antenna markers.
feedback clear
antennacheck debug
antennacheck
puts "antenna markers: [feedback count]"
quit -noprompt
