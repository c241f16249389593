# Register block of mdll_ctrl

The controller has a small register block on REF with one write port and one read port, each 8 bits wide with a 4-bit address. A write is taken on the REF rising edge on which `reg_wr` is high, and its effect is visible from the next cycle. A read is taken on the rising edge on which `reg_rd` is high, and `reg_rdata` holds the value until the next read. Reset values apply after `rst_n`, and every field not listed reads 0.

The fields, their access and reset values are listed in the register map of `doc/datasheet.md`.

Addresses 0xE and 0xF are unused. A settle count of 0 behaves as 1.

## Refused accesses

A write is refused whole, and `reg_err` is set, when its address is unused, when the register has no writable field (STATUS apart from lol, BAND, FINE, DCC, SEQUENCE, CARRY_UP, CARRY_DOWN), or when it sets a bit outside the writable fields of its register. A read of an unused address returns 0 and also sets `reg_err`. Every other access clears `reg_err`, and the flag holds between accesses. For example, writing 0x82 to CONTROL is refused because bit 7 is reserved, and writing 0x01 to STATUS is refused because lock is read-only, while writing 0x08 to STATUS clears lol.

## Override

With override set, the band and fine codes follow BAND_OVERRIDE and FINE_OVERRIDE, FORCE stays low, LOCK is cleared and the detector votes are ignored. The override codes change the ring without a FORCE pulse, so they are meant for test. When override is cleared, the controller pulses FORCE and restarts the fine loop from the override codes at 1 LSB per decision, as it does on self-refresh exit. Self-refresh takes priority over override.

## Ports outside the register block

`bias` drives bias_dac directly from the BIAS register, whose code trims the swing that the replica bias holds by 1% a step (code 8 is the design value, and only code 8 was run on transistors). `sr_req` and `restore` are pins, not register fields. `restore`, `restore_band` and `restore_fine` are sampled on every REF rising edge while the controller is held in reset. The reset synchroniser holds it for two REF rising edges after `rst_n` rises, so the last sample is taken on the second REF rising edge after that, and the three inputs must be stable from `rst_n` rising until then. For example, a PHY that drops `restore` one REF cycle after releasing `rst_n` gets a cold band search, because the second sample reads 0.

## Flag timing

LOCK, CAL_FAIL and LOL are set on REF rising edges. The CAL_FAIL bound counts REF cycles from `rst_n` rising, with SETTLE_COLD at its reset value (add SETTLE_COLD minus 16 for another value).

| Flag | Comes within | Set by |
|---|---|---|
| CAL_FAIL | 320 REF cycles (1.07 µs at 300 MHz) when REF is outside the range of every band, and LOCK never rises | a fine code on 127 in band 31, or on 0 in band 0, in half of the last 8 counted votes |
| CAL_FAIL | 16 + 2 × (120 + 68 + 256) = 904 REF cycles when the fine loop never locks | the watchdog's second expiry, 256 REF cycles in the fine loop without LOCK after a band search and its carry measurement (at most 64 cycles and two launches) that its first expiry restarted |
| LOL | 32 counted votes after REF moves out of the ring's reach in lock, at most 4 REF cycles each | 32 equal counted votes in a row, or 8 with MISS or PASSED, outside the 40 votes after a rail hop |

The CAL_FAIL bound holds because band search takes at most 5 trials of 22 cycles, the fine code then crosses from 16 to a rail at about one code per REF cycle (a vote with MISS or PASSED moves it 4 codes in the 4 cycles of a relaunch), and the 4 votes at the rail take at most 16 cycles. That adds up to about 260 cycles. The logic bench (`python3 -m mdll.logic_bench`, the logic with the edge-time model at tt) measured 164 cycles with REF above range and 248 with REF below range.
