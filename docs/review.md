# Rebrail review table

The project's own review of the design against the design review of the plan
("Rebrail design review of the plan", findings R1 to R9) and against the second review
of the plan (cases 1 and 2). Each finding names the bench or run that tests it and its
result. A finding whose run misses stays listed as a miss.

Runs named here:
- **CI run**: `signoff run signoff/rebrail.toml` of the commit that carries this file
  (CI_RUN_DATE, schematic netlists, tt, slow and fast; figures in `spec/values.csv`).
- **R3 run**: `signoff sim signoff/rebrail.toml thd80 --corner tt --samples 5`.
- Block runs: `signoff sim` of a block bench under `benches/blocks/` at the corner named,
  on the cell as committed here.

REVIEW_TABLE
