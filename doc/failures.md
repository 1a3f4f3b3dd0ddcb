# Design failures

Each entry is a failure met while the first-cut blocks and benches were built, with its cause and the fix that was kept. Figures are from schematic simulations at the named corner.

## pfd

- **Reset delay from an inverter chain or a poly and MIM RC would not stay within 150 to 250 ps.** The ss to ff ratio was 1.73 for inverters and 1.86 for the RC product, because the passives move with the transistor corner. The delay now comes from a starved reset gate whose bleeders fight the pull-up until the flip-flops clear, with a ratio of 1.21 (182 to 220 ps over the corners).
- **A bleeder tied to VDD left reset high at only 1.1 to 1.3 V, and a stronger one stalled reset at ff with UP and DN stuck high.** The bleeders are now gated by each side's armed node, and their length sits well away from the stall region.
- **A keeper of 0.42/0.5 um held the armed node at about 0.7 V so it never recharged.** Its length is now 1 um.
- **The side whose edge came second had not settled when reset arrived, so the gain near zero phase was about 1.2 at tt.** Faster keeper inverters, a 0.5 um set-node keeper, a stronger set stack and a doubled output chain brought it to 1.03 at tt and 1.07 at ss.
- **A cross-coupled pair between true and complement outputs slowed them without aligning their crossings.** It was removed, and the pass gate and driver widths were trimmed instead.
- **The two bleeders were left at different lengths (0.45 and 0.40 um) after an edit, giving 0.35 ps of UP to DN skew.** Both are 0.42 um.
- **With only a .nodeset, the detector started at ff with DN set and stayed on that branch.** Every deck now starts the PFD cleared with .ic on both set and armed nodes.
