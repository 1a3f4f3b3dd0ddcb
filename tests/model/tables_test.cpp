#include "check.hpp"

#include "model/tables.hpp"

using namespace sokmodel;
using namespace check;

void test_tables()
{
    // GOOD TABLES
    auto corner = read_corner(cases("linear"));
    near(corner.tuning.curve(8).at(0.9), 4.0e9, 1, "code 8 at 0.9 V");
    near(corner.tuning.curve(0).at(0.9), 4.4e9, 1, "code 0 is the highest");
    near(corner.tuning.curve(8).slope(0.5), 150e6, 1e-3, "slope of a straight curve");
    near(corner.pump.up_at(0.9, 1.8), 200e-6, 1e-15, "up current");
    near(corner.loop.n, 32, 0, "n");
    near(corner.loop.hold_ohm, 27e3, 0, "hold_ohm");
    near(corner.loop.skew_s, 0, 0, "skew_s");

    auto tt = read_corner(cases("tt"));
    for (int code = 1; code < codes; ++code)
        that(tt.tuning.curve(code).at(0.9) < tt.tuning.curve(code - 1).at(0.9), "bank falls with the code");

    // CURVE ENDS
    // Held at the end values outside the table, and a pump gives nothing past its rail.
    Curve curve({{0.4, 3.9e9}, {0.9, 4.0e9}, {1.4, 4.05e9}});
    near(curve.at(0.1), 3.9e9, 0, "below the table");
    near(curve.at(1.7), 4.05e9, 0, "above the table");
    near(curve.at(0.65), 3.95e9, 1e-3, "inside the first segment");
    near(curve.at(1.15), 4.025e9, 1e-3, "inside the second segment");
    near(curve.slope(0.4), 200e6, 1e-3, "slope at the first point");
    near(curve.slope(1.4), 100e6, 1e-3, "slope at the last point");
    near(curve.slope(1.5), 0, 0, "no slope past the end");
    that(curve.segment(0.3) == -1 && curve.segment(0.4) == 0 && curve.segment(1.4) == 2, "segments");
    near(tt.pump.up_at(1.8, 1.8), 0, 0, "up current at VDD");

    // PULSED CURRENTS
    // Optional, and zero when the table leaves them out
    auto alone = read_loop(cases("loop_alone.txt"));
    near(alone.alone_vcp_v, 0.9, 0, "pulsed currents taken at 0.9 V");
    near(alone.up_alone_a, 180e-6, 0, "up current alone");
    near(alone.down_alone_a, 130e-6, 0, "down current alone");
    near(tt.loop.alone_vcp_v + tt.loop.up_alone_a + tt.loop.down_alone_a, 0, 0, "no pulsed currents in the tt table");
    near(tt.pump.down_at(0), 0, 0, "down current at ground");
    near(tt.pump.down_at(-0.1), 0, 0, "down current below ground");

    // BROKEN TABLES
    // Each must fail with the file and the line it stopped at.
    std::string broken = cases("broken") + "/";
    fails([&] { read_tuning(broken + "absent.txt"); }, "missing tuning table", {"cannot open", "absent.txt"});
    fails([&] { read_tuning(broken + "tuning_garbled.txt"); }, "garbled tuning table",
          {"tuning_garbled.txt line 11", "bad number 4.335000e+O9"});
    fails([&] { read_tuning(broken + "tuning_falling.txt"); }, "falling tuning curve",
          {"tuning_falling.txt line 9", "does not rise"});
    fails([&] { read_tuning(broken + "tuning_fields.txt"); }, "short tuning row",
          {"tuning_fields.txt line 5", "2 fields where 3 are expected"});
    fails([&] { read_pump(broken + "pump_falling.txt"); }, "pump table going back", {"pump_falling.txt line 3", "does not rise"});
    fails([&] { read_pump(broken + "pump_one_row.txt"); }, "pump table of one row", {"pump_one_row.txt", "one row"});
    fails([&] { read_pump(broken + "pump_negative.txt"); }, "negative pump current", {"pump_negative.txt line 2", "negative"});
    fails([&] { read_loop(broken + "loop_unknown.txt"); }, "unknown loop value", {"loop_unknown.txt line 12", "unknown name kvco_hz_v"});
    fails([&] { read_loop(broken + "loop_missing.txt"); }, "missing loop value", {"loop_missing.txt", "hold_ohm is missing"});
    fails([&] { read_loop(broken + "loop_garbled.txt"); }, "garbled loop value", {"loop_garbled.txt line 5", "bad number 0.73p"});
    fails([&] { read_loop(broken + "loop_alone_partial.txt"); }, "pulsed currents without the up one",
          {"loop_alone_partial.txt", "go together"});
    fails([&] { read_corner(broken + "corner_falling"); }, "corner with a falling curve", {"corner_falling/tuning.txt line 9"});
    fails([&] { read_corner(broken + "absent"); }, "missing corner", {"cannot open", "absent/tuning.txt"});
}
