# Identity case tables

`kit/`, `copy/` and `changed/` were written by `make_identity_case.py` in this folder (2026-12-24), from
one nmos and one pmos on a coarse grid at tt, 27 C: the kit's PSP103, the limited copy, and the kit's
PSP103 with both devices 1 % wider. `tests/test_standin_identity.py` reads them.
