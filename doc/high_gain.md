# High-gain mode records

The high-gain mode (HG high) shorts LS2b at RF, which leaves Q3 with a fifth of its default degeneration, so its intermodulation is well below the default mode's. Its IIP3 is printed rather than held, and its two-tones are kept out of CI to hold CI's time. `make twotone-high-gain` runs the twotone bench (benches/twotone.sp, 25.0 and 25.4 GHz at -45 and -40 dBm per tone) with `hg = 1` at the five corners and writes the record below, failures too.
