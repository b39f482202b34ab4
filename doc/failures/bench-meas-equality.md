# Equality tests in .meas expressions gave false errors

The clamp and bubble benches compared codes with == and != inside .meas expressions, and printed bubble_errors = 1 although every value was right.

Fix: compare with abs(x - y) > 0.5. Both benches were rerun at every corner and give 0.
