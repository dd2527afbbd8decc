# gm/ID tables

meshsizer sizes every transistor from gm/ID tables of the two thick-oxide devices,
`sg13_hv_nmos` and `sg13_hv_pmos`. `make tables` sweeps each device in batch ngspice and
collects the operating point that the PSP model reports into `build/gmid/DEVICE.npz`. The tables
are rebuilt by make and never committed. A slice (tt, 27 and 125 °C, L of 1 and 2 µm) is kept in
`tests/cases/gmid/` for the lookup tests, written by `make slice`.

## Sweep

One deck is written from `meshsizer/gmid/templates/sweep.sp.j2` for each device, process
corner, temperature and length, and each runs as its own ngspice process with one thread in its
own folder under `build/runs/gmid/`. A `concurrent.futures` process pool runs one of them per
core. The grid is set in the `[gmid]` table of `design/dsm2.toml`.

| axis | values |
|---|---|
| corner | tt, ss, ff, sf, fs |
| temperature | -40, 27, 125 °C |
| L | 0.45, 0.6, 1, 2, 4 µm |
| VDS | 0.2, 0.35, 0.5, 0.75, 1.0, 1.3, 1.65, 2.0 V |
| VSB | 0, 0.25, 0.5, 0.75, 1.0 V |
| VGS | 0 to 3.6 V in 10 mV steps |

The swept device is 10 µm wide in one finger, which is the widest finger the sizing draws, so
a sized device has fingers of about the same width as the table. PMOS voltages are swept with
reversed signs and stored as magnitudes.

Each table holds, per point, ID, gm, gds, gmb, Cgg, Cgs, Cgd, Vth and Vdsat from the operating
point, and the drain current noise density at 1 kHz and 1 MHz from `.noise`. The noise is read as
the voltage of a 1 Ω current-controlled source in series with the drain, on a 50 mV VGS grid,
and brought onto the 10 mV grid by interpolating its logarithm.

## Lookup

`meshsizer.gmid.lookup.Table` returns any quantity against gm/ID, VGS or ID/W at a device,
corner, temperature, L, VDS and VSB. Between grid points of temperature, L, VDS and VSB it
interpolates linearly with scipy, and currents, conductances, Cgg and noise in their
logarithm, because they change exponentially with VSB in weak inversion. gm/ID lookups use the
strong-inversion side of the gm/ID peak. The inverse lookups that the sizing needs are
`width_um` (W for an ID and a gm/ID) and `gm_id_for_ft`. A point outside the swept range raises
`RangeError` and is never extrapolated.

```python
from meshsizer.gmid.lookup import load

pmos = load("build/gmid", "sg13_hv_pmos")
width = pmos.width_um(5e-6, 15, "tt", 27, 1.0, 1.65, 0.5)     # um for 5 uA at gm/ID = 15
gain = pmos.at_gm_id("gm_gds", 15, "ss", 125, 2.0, 1.0)
```

The lookup was compared with direct ngspice operating points and `.noise` runs of a 20 µm
device (two 10 µm fingers) at three points between the swept VGS values (pytest run of
2026-12-23, tables from the `make tables` run named in the charts).

| device | corner | temp (°C) | L (µm) | VDS (V) | VSB (V) | gm/ID | ID/W | gm/gds | noise 1 kHz | noise 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos | ss | -40 | 0.45 | 1.0 | 0 | 12.3 | -0.08 % | 0.00 % | +1.20 % | +1.67 % |
| pmos | ff | 125 | 2 | 0.5 | 0.5 | 15.7 | -0.19 % | +0.02 % | +0.15 % | +0.80 % |
| nmos | sf | 27 | 4 | 1.65 | 0.25 | 8.4 | 0.00 % | 0.00 % | +1.14 % | +0.94 % |

The tests hold gm/ID, ID/W and gm/gds within 2 % and the noise within 5 %. Note that a lookup at
a fixed VGS between VSB grid points is less accurate. At VGS = 0.977 V and VSB = 0.82 V the
PMOS ID/W comes out 5.8 % low, which is a listed miss in `tests/misses.md`. Lookups at a given
gm/ID or ID/W, which the sizing uses, do not show this error at the points above.

pygmid 1.2.12 installs from PyPI and is used only to read. `make pygmid` writes our tables in
its format (a pickled dict per device, corner and temperature), and a test holds its lookup of
ID/W and gm/gds against ours within 1 % at three points of the ff, 125 °C table.

## Charts

`make charts` draws the design charts from the tables (matplotlib, the `plot` extra). Each
chart names the table run that it was drawn from. Solid lines are tt at 27 °C, dashed ss at
125 °C and dotted ff at -40 °C, all at VDS = 1 V and VSB = 0. The last panel is the input-referred
noise density at 1 kHz times the gate area, which is nearly independent of the width and sets the
gate area of the input pair.

![sg13_hv_nmos](gmid/sg13_hv_nmos.png)

![sg13_hv_pmos](gmid/sg13_hv_pmos.png)

At gm/ID = 12 and L = 1 µm the 1 kHz and 1 MHz densities put the flicker corner of the NMOS near
260 kHz and of the PMOS near 50 kHz, so the input pair of the integrator OTA is PMOS.

## Build time

`make tables` on this machine (8 cores, one ngspice per core, 150 decks) took 43.6 s of wall
time and 218 s of CPU time on 2026-12-23, with one other ngspice run on the machine at the same
time. The tables take 171 MB.
