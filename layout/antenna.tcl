crashbackups stop
drc off
snap internal
gds read vco_core.gds
load vco_core -dereference
select top cell
expand
extract do local
extract no all
extract all
antennacheck
quit -noprompt
