caeladr noise and supply rejection of the follower at 0.9 V, code 64
.include $ROOT/ip/caeladr.spice

* No .option klu here: KLU breaks .noise (notes on merged netlists). The
* operating point needs gmin stepping, as every one of this circuit does.

* supplies. vdd feeds the buffer alone and carries the AC signal of the
* supply analysis; every other level of the bench has its own source, so that
* signal reaches the output through the buffer only.
vdd vdd 0 dc {vdd} ac 0

* The load returns to the converter's mid-supply, which is held here as a
* quiet reference of its own (AC ground). Tied to VDD/2 it would add half the
* supply signal through 10 kOhm against the follower's output impedance, a
* coupling of the converter's reference and not of the buffer.
vmid mid 0 {vdd/2}

* input and reference through the source impedance. Both resistors are made
* noiseless: the noise of a 1 kOhm source (4.07 nV/rtHz at 27 C) is the
* source's own, and the figures are the buffer's. The reference is open in
* drive mode.
vin src 0 dc 0.9 ac 1
rin src in 1k noisy=0
vvref vref_src 0 0.9
rvref vref_src vref 1k noisy=0

* drive mode, code 64
vcal cal 0 0
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdd 0 in out vref cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp caeladr

* converter load. The poly resistor is the kit's res_high_po, whose body is a
* plain resistor model and makes thermal noise (the post script checks that
* every poly resistor does).
xcload out mid sky130_fd_pr__cap_mim_m3_1 w=49.8 l=50
xrload out mid 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.control
set wr_singlescale
set wr_vecnames
* Noise at the output and referred to the input source, 10 Hz to 1 GHz, on
* the drive-mode operating point. The summary (last argument) keeps each
* device's share of the total in the noise2 plot, which the post script reads
* to check that the poly resistors make thermal noise.
noise v(out) vin dec 20 10 1g 1
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
setplot noise2
print all > noise_shares.txt

* Gains to the output on the same operating point: from the input source,
* then from vdd. Only the AC magnitudes change between the two analyses, so
* each solves the same DC circuit again, and the post script compares the
* input gain with that of the noise analysis.
ac dec 10 10 1g
wrdata gain_input.txt v(out)
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 10 1g
wrdata gain_supply.txt v(out)
.endc
.end
