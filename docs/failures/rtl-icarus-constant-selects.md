# rtl: Icarus warnings on constant selects in always_comb

**Version that failed.** rx_cdr with its phase detector's votes and loop arithmetic in one
`always_comb` (`data_i[0]`, `{freq_q[17], freq_q}`, `acc_sum[17:0]`), rx_prbs_check with its
16-bit prediction loop shifting a local vector in `always_comb`, rx_trim_search with `unique case`.

**What was seen.** `iverilog -g2012`: six "sorry: constant selects in always_* processes are not
fully supported (the process will be sensitive to all bits ...)" for rx_cdr, five for
rx_prbs_check, and "vvp.tgt sorry: Case unique/unique0 qualities are ignored" for
rx_trim_search. Verilator and Yosys were clean.

**Cause.** Icarus 13 does not resolve part-selects of a vector inside always_comb to the bits
read, so it warns and makes the process sensitive to the whole vector (no wrong result, but not
clean); it ignores unique.

**Fix.** The detector's bit-selects became continuous assigns over whole vectors (d_ext, e_ext,
trans, up_votes, down_votes), sign extensions became casts (19'(freq_q)), the PRBS prediction
became a function (check16), and the case is a plain case with a default. All three tools are
now clean on rtl/.
