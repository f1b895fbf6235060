# Draws ota_core alone into build/layout for checking
source layout/ota.tcl
draw_ota_core
file mkdir build/layout/ota_core
cd build/layout/ota_core
writeall force
cd ../../..
select top cell
gds write build/layout/ota_core.gds
exec $env(PYTHON_EXE) layout/extblock.py build/layout/ota_core.gds
quit -noprompt
