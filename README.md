# siloop

Set-up on a fresh machine (Debian, the kit in `$PDK_ROOT/ihp-sg13g2`, EDA tools on PATH):

```sh
make          # install (a .venv with the package) and build the library into build/
make test     # run the tests (CI: .ci/run calls exactly this)
```

siloop is an upset-tolerant standard-cell library for the IHP SG13G2 130 nm open process kit,
and the Python tool that draws, verifies, characterises and strike-tests it. See
`../shared/SPEC.md` for the mission; the sub-commands are:

| command | does |
|---|---|
| `siloop ring --n 2..16,10/11` | state graphs of the self-starting dividers; writes `tests/cases/ring.json` |

Every sub-command has `--help`. Errors are one line on stderr with a non-zero exit; results are
written atomically (temp file, then rename).

Other targets: `make quick` (tests that do not run kit tools), `make check` (only the slow kit
checks), `make bench`, `make clean`. Heavy output (GDS, extraction, logs) goes to the git-ignored
`build/`. Our code sets `PDK=ihp-sg13g2` itself (machines may set another kit).

## Layout
```
src/siloop/   cli.py (parsing only), ring.py (divider definition + state graphs), ...
tests/        pytest; tests/cases holds inputs we write ourselves
bench/        benchmark scripts that print seconds and ratios
```
