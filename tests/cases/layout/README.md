Inputs of tests/test_route.py.

| file | what it is |
|---|---|
| fc_ota_relaxed.spice | the netlist of the core that `nascol size` chooses for tests/cases/sizing/small.toml with settling = "1 us", from a copy of xschem/fc_ota.sch on commit d2a405a |
