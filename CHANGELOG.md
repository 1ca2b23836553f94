# Changelog

All notable changes to redly_sc7 are written here.  The format follows
[Keep a Changelog](https://keepachangelog.com/en/1.1.0/) and versions follow
[Semantic Versioning](https://semver.org/spec/v2.0.0.html).  `make release`
tags the version in `VERSION` once `TARGETS.md` lists no unmet figure; until
then everything stands under Unreleased.

## [Unreleased]

### Added
- The figures list: `targets.toml`, rendered to `TARGETS.md` by `make targets`
  from the reports (area, verify, compare, char); printed by every CI run;
  `make release` refuses while it holds a row.  `VERSION` and this file.
- `make test` fails when any test is skipped or xfailed.
- `reports/char.md`: characterisation wall time, cores, and core-seconds per
  cell-corner by family.
- Trim verification at tt, ss and ff, with the trim-authority table (pulse
  width over the latch's minimum pulse width per code).
- `reports/area.md`: the pulsed pair and the latch per bit beside dfxtp_1 and
  dlxtp_1.
- The first release's cells: inv 1/2/4/8, buf 2/4, tiehi/tielo, tap_2,
  fill 1/2/4, decap 4/8, dlytrim1..3 in drives 1/2/4, pulsegen 2/4, plat 1/2,
  every view, Liberty at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 from
  our own ngspice runs on Magic-extracted netlists, the routed block
  redly_pipeline and CI.
