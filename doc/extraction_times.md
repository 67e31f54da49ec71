# Extraction times

## 1. Measurement

The times below feed the CI time budget. Each is the wall time of
`signoff extract signoff/kuma.toml CELL`, which runs Magic's extraction of
the flattened layout and the match against the schematic, on a machine with
eight cores and no other load. They were printed by
`tools/extract_times.sh ypair ypair4 npair_abab ppair zmir nmir12 smir4 cmir cap5p capdiv tblock`
after `make all`.

## 2. Results

The structures and the stacked test block take about a second each.

| cell | content | seconds |
|---|---|---|
| ypair | pair, 16 fingers a device | 0.96 |
| ypair4 | pair, 4 fingers a device | 0.97 |
| npair_abab | pair, ABAB, two dummies a side | 0.87 |
| ppair | PMOS pair | 0.95 |
| zmir | PMOS mirror {1 1 1} | 1.07 |
| nmir12 | NMOS mirror {1 2} | 1.16 |
| smir4 | PMOS mirror, four in series | 1.18 |
| cmir | NMOS cascode row {1 1} | 1.19 |
| cap5p | 40 MIM units and 30 dummies | 1.38 |
| capdiv | MIM divider {4 3} | 0.98 |
| tblock | ypair4, nmir12 and cap5p on one spine | 1.04 |

CI prints the wall time of the whole `signoff run signoff/kuma.toml`, which
holds these extractions and every bench run.
