# The behavioural loop's first reference edge

mpclk.behave places the reference's first edge a set time (phase_s) after the divider's first fb edge. It predicts that fb edge from the first oscillator edge that the divider counts after its reset falls at the release, N - 1 cycles more and the divider's delay.

## Cause

The oscillator starts at phase zero, so its ph0 edges fall on whole cycles of f0. The first counted edge was taken as ceil(release x f0) / f0. Where release x f0 is a whole number, that is the edge at the release itself. At 20 ns and 3.25 GHz the product is exactly 65, and 30 ns at 3 GHz rounds to just under 90, which gives the same edge. The divider's reset still holds its counter at that edge, so the first fb edge came one cycle (307.7 ps at 3.25 GHz) later than the reference assumed.

Hand runs of the held loop at tt (N = 13, f0 set so that an edge falls a set time after the 20 ns release) show where the counter starts. An edge 0 to 1.45 ps after the release is not counted, and the reference then led fb by about 158 to 161 ps instead of trailing it by 146 ps. An edge 1.5 ps or more after the release is counted. The reset's 1 ps fall, its input bridge and the counter's clear gate make up that lag.

The loop bench's model run starts the model at 3.25 GHz with the 20 ns release, so it met the whole-number case every time. Its first attempt found the reference a cycle early (first errors of 404.9, 400.0 and 415.1 ps at tt, ss and ff in the sign-off run of commit 119c243), and its second attempt moved the reference back by that error.

## Fix

mpclk.behave.first_counted_edge returns the first edge at least 1.5 ps (DIVIDER_LAG) after the release, and reference_pwl uses it. The same hand runs then gave the reference 145.98 ps after fb for every edge position from 1 ps before to 6 ps after the release. The loop bench's hybrid and the spur bench place their first fb edge with the same function, taking the lag from the middle of their 20 ps release ramp.

The loop bench's model run now lands within 0.6 ps of its target on the first attempt (one run at tt and ff, two at ss). It still repeats the run until the first error matches the hybrid's step within 0.5 ps, because the first pump pulse moves the first fb edge a little.

## Runs

`python -m mpclk.behave --n 13 --acquire-us 0.25 --settle-us 0.05` at tt with --f0-offset-pct chosen to put an edge from 1 ps before to 6 ps after the release (behavioural model), before and after the fix. The loop bench at tt, ss and ff and the model bench at tt after the fix (see the loop bench note on the hybrid's first reference edge for the figures).
