# brace_logic to SG13G2 standard cells, typical Liberty
set liberty $::env(LOGIC_LIBERTY)
set out $::env(LOGIC_OUT)

yosys read_liberty -lib $liberty
yosys read_slang --keep-hierarchy {*}$::env(LOGIC_RTL) --top brace_logic
yosys hierarchy -check -top brace_logic
yosys synth -top brace_logic -flatten
yosys select -assert-none t:\$*latch* t:\$_DLATCH*

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# The decoder gates are kept as modules through mapping, so that abc cannot fold the
# dummy binary path into wires. Flattening them now only inlines finished cells.
yosys setattr -mod -unset keep_hierarchy
yosys flatten -noscopeinfo
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean

# every cell from the kit, no latch
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_dl*
yosys select -assert-count 28 t:sg13g2_dfrbpq_1 t:sg13g2_dfrbp_1 %u

yosys tee -q -o $out/brace_logic.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/brace_logic.v
yosys write_json $out/brace_logic.json
