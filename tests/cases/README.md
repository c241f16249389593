# Test inputs

Every file here is written by the project's own runs. Each entry names the command that made it, from the project's root.

| File | Contents | Made by |
|---|---|---|
| `model_tt.json` | model parameters at tt, wire scale 1, read by the logic bench | `signoff sim signoff/mdll.toml model --corner tt`, file `params.json` of its run at `tt` |
| `model_tt_w2.json` | model parameters at tt with wire loads doubled | the same command, file `params.json` of its run at `tt_wscale_2.0` |
| `flow/` | a router log and the two timing reports of one flow run, read by the flow bench's tests | `signoff sim signoff/mdll.toml flow`, see `flow/README.md` there |

Both files come from one run of the model bench on the schematic netlists: the ring sweep over every band at fine 0 and 127, the fine step near mid code in the band that holds 3.2 GHz, the detector offset, and the select window and static reload error from the core at 3.2 GHz. The `source` field of each file repeats its command.

`python3 -m mdll.model` can also write a parameter file from a ring sweep, a detector run and a divider run, for a corner where the model bench does not run:

```
signoff sim signoff/mdll.toml ring --corner tt --at band=0,1,2,...,31 --at fine=0,127 -j 1 --out build/ring_sweep
signoff sim signoff/mdll.toml detector divider --corner tt -j 1 --out build/blocks
python3 -m mdll.model build/ring_sweep/spec/ring build/blocks/spec/detector/tt/run.log \
    build/blocks/spec/divider/tt/run.log --reload-error-ps ERROR --source "..."
```

The divider bench still times the window with a stand-in converter delay, and no block bench gives the static reload error, so such a file needs both stated in its source.
