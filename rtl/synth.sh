#!/bin/sh
# writes build/sequencer/sequencer.v, which the flow places, from rtl/sequencer.sv
set -e
cd "$(dirname "$0")/.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIBERTY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
OUT=build/sequencer
mkdir -p "$OUT"

# abc can hang on a long TMPDIR
export TMPDIR=/tmp

# scan, delay, antenna and hold cells, the two-output flip-flop and the largest drives stay out of the map
DONT_USE="-dont_use sg13g2_sdf* -dont_use sg13g2_slgcp* -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp -dont_use sg13g2_dfrbp_* -dont_use sg13g2_*_16 -dont_use sg13g2_*_8"

yosys -q -l "$OUT/yosys.log" -p "
read_liberty -lib $LIBERTY
read_verilog -sv rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten
rename -wire t:\$_DFF_*
dfflibmap -liberty $LIBERTY $DONT_USE
abc -liberty $LIBERTY $DONT_USE
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $OUT/cells.txt stat -liberty $LIBERTY
write_verilog -noattr -noexpr $OUT/sequencer.v
"
