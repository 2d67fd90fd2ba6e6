yosys -import

set liberty $::env(SEQ_LIBERTY)

read_liberty -lib $liberty
read_slang $::env(SEQ_RTL)

synth -top lismon_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
stat -liberty $liberty

write_json $::env(SEQ_JSON)
write_verilog -noattr $::env(SEQ_NETLIST)
