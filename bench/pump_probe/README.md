# Pump probe

Decks and scripts used to size the detector and pump cells (`pfd`, `pump`, `pump_amp`, `filter`). The leaf schematics are written by `cells.py`, so sizes are changed there and the cells regenerated:

```
python3 bench/pump_probe/cells.py xschem && make netlists
```

The decks are printed by `decks.py` and run from a scratch folder that holds a `.spiceinit` with one thread and the BSIM-CMG OSDI library.

| Deck | Command | Result |
|---|---|---|
| dc | `decks.py dc --corner tt` | UP and DN currents at 0.20, 0.325 and 0.45 V, clamp offset, trim voltage |
| tran | `decks.py tran --corner tt --vctrl 0.325` | charge per cycle for phase offsets of 0, ±5, ±20 and ±1000 ps, reset pulse, supply current |
| settle | `decks.py settle --corner tt` | clamp settling after enable and after a 4 µA kick into the dummy node |

`edges.py FILE` reads the transient's `wrdata` output and prints edge times and the charge of each cycle.

The bias currents (20 µA on `isnk_cp` and `isrc_cp`, 10 µA on `isnk_amp` and `isrc_amp`) are ideal sources in these decks and stand in for the bias cell. In the dc deck the copies with steady switches take their trim voltage from the idle copy through an ideal follower and have their dummy node tied to vctrl, so each current is read at the trim that the clamp loop sets in idle.
