# Test inputs

Every file here is written by the project's own runs. Each entry names the command that made it, from the project's root.

| File | Contents | Made by |
|---|---|---|
| `model_tt.json` | model parameters at tt, wire scale 1, read by the logic bench | `make model-cases` |
| `model_tt_w2.json` | model parameters at tt with wire loads doubled | `make model-cases` |
| `model_ss.json`, `model_ff.json` | model parameters at ss and ff, wire scale 1, whose reload carry the loop bench reads | `make model-cases` |
| `model_ss_w2.json`, `model_ff_w2.json` | the same with wire loads doubled | `make model-cases` |
| `flow/` | a router log and the two timing reports of one flow run, read by the flow bench's tests | `signoff sim signoff/mdll.toml flow`, see `flow/README.md` there |

The model files come from runs of the model bench on the schematic netlists: the ring sweep over every band at fine 0 and 127, the fine step near mid code in the band that holds 3.2 GHz, the detector offset, and the select window, static reload error and reload carry from the core at 3.2 GHz. `make model-cases` runs the bench at tt, ss and ff, each with wire scale 1.0 and 2.0 and with the carry fit turned on (`MODEL_CARRY=fit signoff sim signoff/mdll.toml model --corner ss --at wscale=2.0`, for example), and `python3 -m mdll.model_cases` copies the `params.json` of each run here. The fit adds a REF phase step and a core run without it, about 17 ns of core a corner, so the sign-off run does not fit the carry. Its model bench and its loop bench take `reload_carry` from the file of their own corner and wire scale, and fail when that file is missing or stale. The bench also records `ring_swing_mv`, the swing of a free ring node in `benches/model_bias.sp`, and the model and dcc benches state the ring swing and the replica swing over mismatch seeds against the value in `model_tt.json`, so they too fail while that file is stale. The copy keeps every field the bench wrote, `source` among them, and adds two:

| Field | Contents |
|---|---|
| `generator` | the make target and the commands that made the file |
| `netlists` | the sha256 of every `analog/*.sp` file at the time the file was written |

The fit is only as current as the netlists it saw, so `python3 -m mdll.model_cases --check tests/cases/model_*.json` exits 1 and names every netlist that was changed, added or removed since, and pytest runs the same check. After any change to `analog/` the files must be made again with `make model-cases` (about 40 CPU minutes for the six runs).

`python3 -m mdll.model` can also write a parameter file from a ring sweep, a detector run and a divider run, for a corner where the model bench does not run:

```
signoff sim signoff/mdll.toml ring --corner tt --at band=0,1,2,...,31 --at fine=0,127 -j 1 --out build/ring_sweep
signoff sim signoff/mdll.toml detector divider --corner tt -j 1 --out build/blocks
python3 -m mdll.model build/ring_sweep/spec/ring build/blocks/spec/detector/tt/run.log \
    build/blocks/spec/divider/tt/run.log --reload-error-ps ERROR --reload-carry CARRY --source "..."
```

The divider bench still times the window with a stand-in converter delay, and no block bench gives the static reload error or the reload carry, so such a file needs all three stated in its source.
