# Rumzo

Rumzo is a 256-bit SRAM macro, 16 words of 16 bits, for the L1 data cache of a low-power
processor on IHP SG13G2. It is built from sg13_lv MOS at 1.2 V around a zero-biased,
single-ended 5T cell: a cross-coupled pair whose loop a PMOS on the row's read-line cuts during
a read, with one access NMOS to a bitline that rests at ground. Most cache bits are zeros, so
reading or writing a zero moves no bitline, and a stored zero is held by the leakage of the
access device, whose word-line rests at a raised idle level (VIDLE) instead of ground.

```
             ADDR,WE,DIN,REQ   T_DIS T_CUT T_WL T_SNS   TRIM[1:0]
                    |                |                      |
   CLK --->  [ sequencer (SystemVerilog) ] --KEEP-->  [ ladder: rhigh taps, trim,
                    |  ACC WL_EN RL_EN                  cap_cmim, idle buffer ]
                    |  BL_FLOAT WR_EN SA_EN               |VIDLE        |VREF
                    v                                      |             |
   [ NAND-NOR decoder ]-> [ 3-level WL driver x16 ] <------+             |
                       -> [ RL driver x16 ]                              |
                               |WL[15:0] RL[15:0]                        |
                               v                                         |
        column x16: [ 16 cells on BL ] [ discharge switch + write driver ]
                    [ single-ended StrongARM + SR latch ] <--------------+
                               |
                             DOUT[15:0]
```

## Results

RESULTS

## Commands

    make sim     # the macro at typical: checkerboard and inverse, with its figures
    make test    # what CI runs: the project's own tests, then `signoff run` on each configuration

Both need the tool `signoff`, the project's sign-off command, which is installed on the
project's machines and is not part of this repository. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. While rows stand in signoff/pending the run ends `SIGNOFF OPEN`,
which is not a sign-off. CI (`.ci/run`) installs the Debian packages the scripts use, checks
that the machine's EDA tools and kit are present, prints signoff/pending, and runs `make test`.

## Design

DESIGN
