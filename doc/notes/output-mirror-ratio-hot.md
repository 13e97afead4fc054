# Output mirror ratio falls at 125 C and 1.08 V

The mirror-ratio record (benches/records/frontend_mirror.tcl at typical on the schematic) gives a ratio of 1.00043 at 27 C and 1.2 V but 0.99722 at 125 C and 1.08 V. After the trim at 27 C this reads 1.28 K low at 125 C, against 0.1 K that the error budget allows the mirrors.

The mirror devices are 10 um by 10 um, so at 2.4 to 3.2 uA they need a V_SG of 0.57 to 0.61 V and sit with a V_SD of only 0.18 to 0.25 V, close to the linear region. Their current then follows their drain voltage at about 0.1% per mV. At 125 C and 1.08 V the output cascodes keep only 0.14 V between their source and V_PTAT, so they need a higher source than the branch cascodes, and the output mirror's drain ends 2.2 mV above the branch mirrors' drains. Over 1.08, 1.2 and 1.32 V at 125 C the ratio error is -0.32%, -0.17% and -0.13% of the 27 C value, which follows that drain step. These figures come from scratch operating points of the metered core of that record at typical, on the schematic (`ngspice -b sweep.sp` in build/work/frontend/mdiag, and sweepA.sp there for the sizing below).

The part at 1.2 V, 0.66 K low at 125 C, is already inside the rsil record, whose trimmed error at 125 C is -0.13 K, so the rsil share of R1 currently absorbs it. The part from 1.2 V down to 1.08 V, 0.62 K low at 125 C, is not absorbed and adds to the reading error at low supply.

In a scratch operating point at typical, mirror devices of the same 100 um2 drawn as 20 um by 5 um in four fingers, with the bias leg at 8 um by 10 um to keep its fifth, moved the ratio at 125 C and 1.08 V to 0.05% below the 27 C value, which is 0.22 K. V_SG falls to 0.42 to 0.45 V with them, so the nodesets of the whole-macro decks and of the shared bench procedure no longer fit (the scratch points at -40 C solved into wrong states), and the devices work nearer weak inversion, where threshold mismatch weighs more in the mirror ratio. The change is not made. It needs new nodesets, new phase-margin and start-up runs, the core mismatch run, and a new balance of the rsil share before it can replace the present sizes.
