# Listed misses

Test cases that fail today stay in the suite, marked as expected failures with `strict=True`, so
that they fail CI once they start to pass and can then be unmarked.

| test | what fails | measured |
|---|---|---|
| `tests/test_gmid_lookup.py::test_interpolated_body_bias_matches_direct_point` | ID/W of sg13_hv_pmos at a fixed VGS of 0.977 V and VSB = 0.82 V, between the 0.75 and 1.0 V grid points, against a direct operating point within 5 % | 4.29e-8 against 4.56e-8 A/um, 5.8 % low (pytest run of 2026-12-23) |
| `tests/test_dsm_model.py::test_second_order_slide_bits_to_a_hundredth` | the second-order slide's 13.8 bits at OSR 64 held to 0.01 bit with the (SNR - 1.76) / 6.02 convention | 13.86 bits from 85.19 dB, 0.06 bit over; the slide value is the same figure cut to one decimal, which `test_second_order_slide_bits_as_printed` holds (pytest run of 2026-12-23) |
