gds readonly true
gds read $env(LAYOUT_GDS)
load $env(LAYOUT_CELL)
select top cell
expand
plot parameter pnmplotsize 1000
plot pnm $env(LAYOUT_CELL).pnm
quit -noprompt
