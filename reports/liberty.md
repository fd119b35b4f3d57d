# Liberty at the locked corners

This report was made by `lean-trace liberty --jobs 4` on 2026-12-25 14:05 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). It characterises the use-case cells (inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8) in ngspice from the kit's cell netlists with the combined device models, and writes one NLDM Liberty file a corner under lib/CORNER/. The grid starts from the kit's index values (the kit corner of the same process at 100 C where the kit ships none) with the geometric middle of each interval of each axis added, and the last interval of the input transition halved once more. No table value is read from the kit's Liberty. Each arc takes the slowest side state at each grid point, and the table below names the state slowest at most points.

| Corner | Cells written | Left out |
|---|---|---|
| tt_025C_1v80 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| tt_100C_1v80 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ss_n40C_1v60 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ss_100C_1v60 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ff_n40C_1v95 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ff_100C_1v95 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| tt_125C_1v80 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| tt_150C_1v80 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ss_125C_1v60 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ss_150C_1v60 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ff_125C_1v95 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |
| ff_150C_1v95 | inv_1, inv_2, nor2_1, clkbuf_4, nand3_2, a21oi_1, mux2_1, buf_8 | none |

## Slowest side states

| Corner | Cell | Arc | Side states | Slowest, output rising | Slowest, output falling |
|---|---|---|---:|---|---|
| ff_100C_1v95 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ff_100C_1v95 | mux2_1 | A0 positive_unate | 2 | A1=0 S=0 | A1=1 S=0 |
| ff_100C_1v95 | mux2_1 | A1 positive_unate | 2 | A0=0 S=1 | A0=1 S=1 |
| ff_125C_1v95 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ff_125C_1v95 | mux2_1 | A0 positive_unate | 2 | A1=0 S=0 | A1=1 S=0 |
| ff_125C_1v95 | mux2_1 | A1 positive_unate | 2 | A0=0 S=1 | A0=1 S=1 |
| ff_150C_1v95 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ff_150C_1v95 | mux2_1 | A0 positive_unate | 2 | A1=0 S=0 | A1=1 S=0 |
| ff_150C_1v95 | mux2_1 | A1 positive_unate | 2 | A0=0 S=1 | A0=1 S=1 |
| ff_n40C_1v95 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ff_n40C_1v95 | mux2_1 | A0 positive_unate | 2 | A1=0 S=0 | A1=1 S=0 |
| ff_n40C_1v95 | mux2_1 | A1 positive_unate | 2 | A0=0 S=1 | A0=1 S=1 |
| ss_100C_1v60 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ss_100C_1v60 | mux2_1 | A0 positive_unate | 2 | A1=1 S=0 | A1=1 S=0 |
| ss_100C_1v60 | mux2_1 | A1 positive_unate | 2 | A0=1 S=1 | A0=1 S=1 |
| ss_125C_1v60 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ss_125C_1v60 | mux2_1 | A0 positive_unate | 2 | A1=1 S=0 | A1=1 S=0 |
| ss_125C_1v60 | mux2_1 | A1 positive_unate | 2 | A0=1 S=1 | A0=1 S=1 |
| ss_150C_1v60 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ss_150C_1v60 | mux2_1 | A0 positive_unate | 2 | A1=1 S=0 | A1=1 S=0 |
| ss_150C_1v60 | mux2_1 | A1 positive_unate | 2 | A0=1 S=1 | A0=1 S=1 |
| ss_n40C_1v60 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| ss_n40C_1v60 | mux2_1 | A0 positive_unate | 2 | A1=1 S=0 | A1=1 S=0 |
| ss_n40C_1v60 | mux2_1 | A1 positive_unate | 2 | A0=1 S=1 | A0=1 S=1 |
| tt_025C_1v80 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| tt_025C_1v80 | mux2_1 | A0 positive_unate | 2 | A1=1 S=0 | A1=1 S=0 |
| tt_025C_1v80 | mux2_1 | A1 positive_unate | 2 | A0=1 S=1 | A0=1 S=1 |
| tt_100C_1v80 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| tt_100C_1v80 | mux2_1 | A0 positive_unate | 2 | A1=0 S=0 | A1=1 S=0 |
| tt_100C_1v80 | mux2_1 | A1 positive_unate | 2 | A0=0 S=1 | A0=1 S=1 |
| tt_125C_1v80 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| tt_125C_1v80 | mux2_1 | A0 positive_unate | 2 | A1=0 S=0 | A1=1 S=0 |
| tt_125C_1v80 | mux2_1 | A1 positive_unate | 2 | A0=0 S=1 | A0=1 S=1 |
| tt_150C_1v80 | a21oi_1 | B1 negative_unate | 3 | A1=1 A2=0 | A1=1 A2=0 |
| tt_150C_1v80 | mux2_1 | A0 positive_unate | 2 | A1=0 S=0 | A1=1 S=0 |
| tt_150C_1v80 | mux2_1 | A1 positive_unate | 2 | A0=0 S=1 | A0=1 S=1 |

## signoff

From build/signoff/liberty/report.json, verdict PASS.

| Corner | Check | Items |
|---|---|---|
| tt_025C_1v80 | logic | 8 of 8 passed |
| tt_025C_1v80 | liberty | 28 of 28 passed |
| tt_025C_1v80 | arcs | 178 of 178 passed |
| tt_025C_1v80 | reference | 1 of 1 passed |
| tt_100C_1v80 | logic | 8 of 8 passed |
| tt_100C_1v80 | liberty | 28 of 28 passed |
| tt_100C_1v80 | arcs | 176 of 176 passed |
| tt_100C_1v80 | reference | 1 of 1 passed |
| ss_n40C_1v60 | logic | 8 of 8 passed |
| ss_n40C_1v60 | liberty | 28 of 28 passed |
| ss_n40C_1v60 | arcs | 178 of 178 passed |
| ss_n40C_1v60 | reference | 1 of 1 passed |
| ss_100C_1v60 | logic | 8 of 8 passed |
| ss_100C_1v60 | liberty | 28 of 28 passed |
| ss_100C_1v60 | arcs | 177 of 177 passed |
| ss_100C_1v60 | reference | 1 of 1 passed |
| ff_n40C_1v95 | logic | 8 of 8 passed |
| ff_n40C_1v95 | liberty | 28 of 28 passed |
| ff_n40C_1v95 | arcs | 178 of 178 passed |
| ff_n40C_1v95 | reference | 1 of 1 passed |
| ff_100C_1v95 | logic | 8 of 8 passed |
| ff_100C_1v95 | liberty | 28 of 28 passed |
| ff_100C_1v95 | arcs | 179 of 179 passed |
| ff_100C_1v95 | reference | 1 of 1 passed |
| tt_125C_1v80 | logic | 8 of 8 passed |
| tt_125C_1v80 | liberty | 28 of 28 passed |
| tt_125C_1v80 | arcs | 176 of 176 passed |
| tt_150C_1v80 | logic | 8 of 8 passed |
| tt_150C_1v80 | liberty | 28 of 28 passed |
| tt_150C_1v80 | arcs | 178 of 178 passed |
| tt_150C_1v80 | rebuilt | 1 of 1 passed |
| ss_125C_1v60 | logic | 8 of 8 passed |
| ss_125C_1v60 | liberty | 28 of 28 passed |
| ss_125C_1v60 | arcs | 177 of 177 passed |
| ss_150C_1v60 | logic | 8 of 8 passed |
| ss_150C_1v60 | liberty | 28 of 28 passed |
| ss_150C_1v60 | arcs | 176 of 176 passed |
| ff_125C_1v95 | logic | 8 of 8 passed |
| ff_125C_1v95 | liberty | 28 of 28 passed |
| ff_125C_1v95 | arcs | 176 of 176 passed |
| ff_150C_1v95 | logic | 8 of 8 passed |
| ff_150C_1v95 | liberty | 28 of 28 passed |
| ff_150C_1v95 | arcs | 179 of 179 passed |

| Figure | Value |
|---|---:|
| kit_median_error_ff_100C_1v95_plain_pct | 11.2 |
| kit_median_error_ff_n40C_1v95_plain_pct | 11.6 |
| kit_median_error_ss_100C_1v60_plain_pct | 21.4 |
| kit_median_error_ss_n40C_1v60_plain_pct | 17.7 |
| kit_median_error_tt_025C_1v80_plain_pct | 11.9 |
| kit_median_error_tt_100C_1v80_plain_pct | 12.2 |

## The driver models as a second route

The wire study's driver models, from the device cards, drive lumped loads at the driver's own side state, and their delay is set against the written table by bilinear lookup. The figure is reported and gates nothing. The worst is 12.4% (mux2_1, ss_n40C_1v60, input fall 50 ps, 10 fF).

| Corner | Driver | Worst error (%) | Median error (%) |
|---|---|---:|---:|
| ff_100C_1v95 | a21oi_1 | 2.8 | 0.7 |
| ff_100C_1v95 | clkbuf_4 | 0.9 | 0.4 |
| ff_100C_1v95 | inv_2 | 1.1 | 0.6 |
| ff_100C_1v95 | mux2_1 | 9.5 | 1.7 |
| ff_100C_1v95 | nand3_2 | 1.3 | 0.3 |
| ff_125C_1v95 | a21oi_1 | 2.8 | 0.8 |
| ff_125C_1v95 | clkbuf_4 | 1.0 | 0.2 |
| ff_125C_1v95 | inv_2 | 1.1 | 0.5 |
| ff_125C_1v95 | mux2_1 | 9.3 | 1.6 |
| ff_125C_1v95 | nand3_2 | 1.3 | 0.2 |
| ff_150C_1v95 | a21oi_1 | 3.1 | 1.0 |
| ff_150C_1v95 | clkbuf_4 | 1.2 | 0.1 |
| ff_150C_1v95 | inv_2 | 1.2 | 0.2 |
| ff_150C_1v95 | mux2_1 | 9.0 | 1.3 |
| ff_150C_1v95 | nand3_2 | 1.4 | 0.1 |
| ff_n40C_1v95 | a21oi_1 | 3.1 | 1.0 |
| ff_n40C_1v95 | clkbuf_4 | 0.8 | 0.4 |
| ff_n40C_1v95 | inv_2 | 1.6 | 0.6 |
| ff_n40C_1v95 | mux2_1 | 10.6 | 1.8 |
| ff_n40C_1v95 | nand3_2 | 1.7 | 0.5 |
| ss_100C_1v60 | a21oi_1 | 1.7 | 0.3 |
| ss_100C_1v60 | clkbuf_4 | 0.7 | 0.3 |
| ss_100C_1v60 | inv_2 | 1.1 | 0.2 |
| ss_100C_1v60 | mux2_1 | 9.5 | 1.3 |
| ss_100C_1v60 | nand3_2 | 1.1 | 0.2 |
| ss_125C_1v60 | a21oi_1 | 1.7 | 0.3 |
| ss_125C_1v60 | clkbuf_4 | 0.7 | 0.3 |
| ss_125C_1v60 | inv_2 | 1.1 | 0.2 |
| ss_125C_1v60 | mux2_1 | 9.4 | 1.3 |
| ss_125C_1v60 | nand3_2 | 1.2 | 0.2 |
| ss_150C_1v60 | a21oi_1 | 1.8 | 0.5 |
| ss_150C_1v60 | clkbuf_4 | 0.7 | 0.3 |
| ss_150C_1v60 | inv_2 | 1.2 | 0.2 |
| ss_150C_1v60 | mux2_1 | 9.3 | 1.3 |
| ss_150C_1v60 | nand3_2 | 1.3 | 0.3 |
| ss_n40C_1v60 | a21oi_1 | 1.5 | 0.7 |
| ss_n40C_1v60 | clkbuf_4 | 0.6 | 0.4 |
| ss_n40C_1v60 | inv_2 | 0.7 | 0.3 |
| ss_n40C_1v60 | mux2_1 | 12.4 | 2.1 |
| ss_n40C_1v60 | nand3_2 | 0.7 | 0.3 |
| tt_025C_1v80 | a21oi_1 | 2.2 | 1.1 |
| tt_025C_1v80 | clkbuf_4 | 0.7 | 0.3 |
| tt_025C_1v80 | inv_2 | 1.8 | 0.3 |
| tt_025C_1v80 | mux2_1 | 10.5 | 2.4 |
| tt_025C_1v80 | nand3_2 | 1.1 | 0.4 |
| tt_100C_1v80 | a21oi_1 | 2.0 | 1.0 |
| tt_100C_1v80 | clkbuf_4 | 0.6 | 0.4 |
| tt_100C_1v80 | inv_2 | 1.5 | 0.5 |
| tt_100C_1v80 | mux2_1 | 9.7 | 1.7 |
| tt_100C_1v80 | nand3_2 | 0.7 | 0.3 |
| tt_125C_1v80 | a21oi_1 | 2.0 | 0.9 |
| tt_125C_1v80 | clkbuf_4 | 0.6 | 0.3 |
| tt_125C_1v80 | inv_2 | 1.4 | 0.4 |
| tt_125C_1v80 | mux2_1 | 9.5 | 1.6 |
| tt_125C_1v80 | nand3_2 | 0.7 | 0.3 |
| tt_150C_1v80 | a21oi_1 | 1.9 | 0.8 |
| tt_150C_1v80 | clkbuf_4 | 0.6 | 0.3 |
| tt_150C_1v80 | inv_2 | 1.3 | 0.3 |
| tt_150C_1v80 | mux2_1 | 9.3 | 1.5 |
| tt_150C_1v80 | nand3_2 | 0.8 | 0.2 |
