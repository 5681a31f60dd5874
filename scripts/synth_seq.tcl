yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# scan flops, clock gates, delay and physical cells stay out; two-output flops
# would leave Q_N open
set excluded {sg13g2_sdf* sg13g2_slgcp* sg13g2_lgcp* sg13g2_dlygate* sg13g2_sighold sg13g2_antennanp
    sg13g2_fill* sg13g2_decap* sg13g2_ebufn* sg13g2_einvn* sg13g2_dfrbp_*}
set dont_use {}
foreach cell $excluded {
    lappend dont_use -dont_use $cell
}

# the clear handshakes loop through the flops' clears by design
logger -nowarn "found logic loop"

read_liberty -lib $liberty
# the core keeps its own module, so that its cells can sit on the switched supply
read_slang --keep-hierarchy rtl/linebank_seq.sv
yosys rename {linebank_seq_core$linebank_seq.core} linebank_seq_core
yosys chtype -map {linebank_seq_core$linebank_seq.core} linebank_seq_core
hierarchy -check -top linebank_seq
setattr -mod -set keep_hierarchy 1 linebank_seq_core
synth -flatten -top linebank_seq

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants and port-to-port wires
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert -noinit
stat -liberty $liberty

file mkdir build
write_json build/linebank_seq.json
write_verilog -noattr build/linebank_seq.v
