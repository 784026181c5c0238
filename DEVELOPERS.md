# Working on spry-flash

## CI

`.ci/run` is the whole of CI. It must pass on a clean clone with an empty HOME and end within 60 minutes on two cores. It

- creates `.venv` and installs `requirements.txt` and the package with pip,
- builds every layout and netlist from source (`make all`),
- runs the tests (`make test`),
- runs `signoff run` whole on signoff/primitives.toml and signoff/flash5.toml,
- prints signoff/pending,

and fails when any step fails. The pre-release configuration signoff/flash5_corners.toml runs through `make corners` and not in CI.

## Rules we keep

- The locked limits files in signoff/ are exact copies of the locked set and are never edited here. Each configuration includes its own locked file, and the cells, benches and faults of the quantizer live in signoff/flash5.design.toml, which both flash5 configurations include.
- signoff/pending holds every unmet row and every part of the statement of work not built yet, each with a plain reason. A row under which nothing fails is removed.
- One ngspice thread per run (`set num_threads=1`), fixed seeds, and decks that save only the nets they measure.
- No `m=` on our own subcircuits; instances are repeated.
- Our own test inputs go in tests/cases/, files from elsewhere in tests/fixtures/, planted bugs in tests/faults/ as patches that say in their first lines that they are deliberate test bugs.
- A check or measurement of our own has tests for a case just past each limit, for unequal values in both orders where it picks a worst, and for missing or garbled input, which must fail.
- Generated files are committed with their generator and say that they are generated.
