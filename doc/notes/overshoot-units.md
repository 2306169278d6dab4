# Overshoot figures of a few microvolts

With the three blocks extracted, the stability bench printed a common-mode overshoot of 0.01 mV at three control points, where the schematic had given 0. signoff then marked row `cm_step_overshoot` as not measured, because a figure 200 times below its limit of 2 mV looked like a unit missing its prefix (`signoff sim` of every transistor bench). The figure is in mV as printed, so the stability bench now lists `cm_step_overshoot_mv` and `ssf_overshoot_pct` in `as_printed`, and the row is judged again.
