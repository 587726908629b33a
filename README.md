# Curkey

Curkey is a 16-word by 16-bit register-file macro for a SKY130 automotive microcontroller, designed at
transistor level on the kit's 1.8 V devices. It has one write port and one read port that share the clock, so
every cycle is a write, a read or idle. The read path is dynamic: each bit column is split into two local bit
lines of eight 8T read stacks, each with a forced keeper, and the two lines meet in a static NAND2 that drives
the global bit line into an output latch. The forced keeper is held off by a PMOS and cut from its feedback
inverter by a transmission gate while T is low, so a selected stack discharges its line with no contention.
T and TB are copies of the decoder's replica word line, delayed by a current-starved chain.

```
            A[3:0] D[15:0] WE RE RST_N                     DLY[1:0]
                  |                                            |
          +-------v--------+   OPEN   +-----------------+  +---v-------------+
 CLK ---->| curkey_ctrl    |<---------| precharge_gen   |  | delay_bias      |<-- RE
          | input latches  |--------->| PREB LE RCLK    |  | VBN VBP         |
          +---+--------+---+ WEL REL  | WCLK WDRV       |  +---+-------------+
              | AL     | DL           +--+----------+---+      |
          +---v------+ |    RCLK WCLK    |          |     +----v------------+
          | decoder  |<-+----------------+          |     | delay_chain     |
          | NAND-NOR |-- RQ RQB ------------------------->| RQ->T, RQB->TB  |
          +---+------+ |                 PREB       |     +----+------------+
              | RWL WWL|                   |        | LE WDRV  | T TB
          +---v--------v-------------------v--------v----------v-----------+
          | 16 columns: 16 x 8T cells, 2 local bit lines with forced keepers,|
          | NAND2 global bit-line driver, write driver, output latch -> Q   |
          +------------------------------------------------------------------+
```

## Results

RESULTS_TABLE

## Set-up

`signoff` is a tool this project needs: it runs the benches at the locked corners and judges every row of the
specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the list of open items, `signoff/pending`. The kit (sky130A under `PDK_ROOT`), ngspice, xschem and Yosys must
be installed; `.ci/run` installs the Python packages and the rest from the package registries.

Run the main job, the whole macro writing and reading its patterns at the typical corner:

    make all && signoff sim signoff/curkey.toml macro --corner tt

Run the tests:

    make all && python3 -m pytest tests

The whole check of continuous integration is `bash .ci/run`, which builds everything from source, runs the
tests and then `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the levels above them: column, array (and its critical view) and macro |
| rtl/ | input latches and reset in SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells |
| benches/ | ngspice decks, one for each bench of `signoff/curkey.toml` |
| measure/ | measurement code: waveforms, crossings, patterns, pin drive |
| scripts/ | the netlist writer for the synthesised logic |
| tests/ | tests of the measurement and netlist code, their inputs, and the planted faults |
| doc/ | design review, timing, design notes |
| signoff/ | the configuration, the locked limits and the open items |
