# datasheet: what `docs/datasheet.py` reads, and what the reports do not hold

**What it is.** `make datasheet` (`docs/datasheet.py`) writes the generated blocks of
`docs/datasheet.md`, and the rows block of README.md, from one whole run of both configurations.

What it reads:
- From signoff's own output:
  - `build/signoff/pukar/report.json` and `build/signoff/rlg_core/report.json`: each row's verdict
    (the item's status in checks.spec) and each stretch row's note;
  - `spec/values.csv` beside each report: every value that a row judged, with its corner and point.
- From the benches' logs in the same run's folders, each figure read from its `name = number`
  line:
  - the ring bench's tt 27 C `run.log` (`power_mw`);
  - the dcc bench's `run.log` at every corner (`power_mw`, `tr_ps`, `tf_ps`);
  - the fit bench's `command.log` at every corner (the noise budget by source, the power-up
    times);
  - the flow bench's `command.log` (`core_area_um2`, `cell_count`).
- The rows, limits, corners and benches from `signoff/pukar.toml` (with the locked limits) and
  `signoff/rlg_core.toml`, and the reasons from `signoff/pending`.
- `ip/*.spice` for the undrawn cells' device area, and the kit's typical Liberty for the kit cells'
  areas.

Anything missing or unparsed stops the script with a non-zero exit:
- a report, values file, run folder, log line, marker or area rule;
- a row of the configurations with no item in the report;
- a value of a row that the configurations do not hold;
- a row that passed while `values.csv` holds a value outside its limit.

The reports hold no commit, so the run is named on the command line (`RUN=...`).

**Developed against** the clean-clone CI run of b1cd72d (2026-12-23; `/work/cirun/build`).
`tests/test_datasheet.py` runs the script on a made-up pair of configurations and reports.

## What the reports do not hold (for the lead: possible `tool:` rows)

1. **A row with an error item has no value in `spec/values.csv`, not even from its runs that gave
   one.**
   - In the run of b1cd72d the loop bench's runs at ff_cold, fs and sf exited non-zero in their
     model part. The rows lock and step_agreement then had no line in `values.csv` at all, though
     the tt and ss_hot runs had printed `locked = 1` and `step_error_pct`.
   - On the same tt run, power and lock_tt have their values.
   - The table shows such a row as "no value" at every corner. The script does not read the
     bench's own log for it: an exit status that is not kept in the run folder would decide which
     run's figures signoff took.
2. **The netlist column reads "schematic" for benches that simulate the extracted rlg_core.**
   - In `values.csv`, and "met on the schematic" in `spec/table.md`, this shows for the ring,
     wingen, startup, fit and loop benches.
   - Their `cells.spice` begins "rlg_core, extracted by the project". The same report's notes say
     that the other cells (pfd, cp, ...) are "simulated from the SPICE netlist, with no layout
     extracted".
   - The script takes "extracted rlg_core, other cells schematic" from the configuration (the
     rlg_core cell's `extracted` key and the bench's deck or cell list), not from that column.
3. **Figures that no row judges are only in the run folders' logs, not in `report.json`.** These
   are the power of single blocks, CLK_ADC's edges, the noise budget by source, the power-up time
   and the controller's area and cell count.

## Failure on the way
- The first reader of `name = number` lines took the end of a line with `\s`, which also matches a
  newline, so a figure's line swallowed the next line. The ring bench's `power_mw` was then "not
  found". Fix: only spaces and tabs around the figure (`[ \t]`).
