"""The sign-off engineer's defects, each a patch file (tests/cases/faults/, first lines saying it is
a deliberate test bug) applied to a scratch copy of the work tree; the check or test that must
catch it is run in the copy and must fail with a line naming the defect."""
import subprocess
import sys

import pytest

from planted import planted

CHECK = [sys.executable, "-m", "nudrel.verify.check"]
PYTEST = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider"]
# one bench at one PVT point in the copy (a few CPU seconds; the DUT netlists are the session's)
ONE_POINT = [sys.executable, "tests/one_point.py"]

CASES = [
    # (patch, command run in the copy, exit status, line it must print)
    ("eased_write_time.patch", CHECK, 2,
     "row write_time: limit_max 3.5 ns is looser than the original requirement's 3 ns"),
    ("eased_trip_v.patch", CHECK, 2,
     "row trip_v: limit_max 4.2 V is looser than the original requirement's 3.5 V"),
    ("eased_energy_saving.patch", CHECK, 2,
     "row energy_saving: limit_min 5 % is looser than the original requirement's 15 %"),
    ("eased_det_idle_i.patch", CHECK, 2,
     "row det_idle_i: limit_max 2 uA is looser than the original requirement's 1 uA"),
    ("outside_word.patch", PYTEST + ["tests/test_words.py::test_no_outside_words_or_issue_numbers"],
     1, "nudrel/verify/check.py:4: the chosen view), the limit, the original requirement's figure beside it (iss"),
    ("list_drops_liberty.patch",
     PYTEST + ["tests/test_mission.py::test_every_mission_item_is_built_or_listed_never_both"],
     1, "liberty: not built (make liberty does not exist yet) and not on spec/not_yet_met.csv"),
    ("signoff_skips_pattern.patch",
     PYTEST + ["tests/test_mission.py::test_signoff_runs_every_step_readme_names"], 1,
     "make signoff does not run step pattern"),
    # a missing value: each reader's old fault planted back, and the test that holds it fails
    ("check_skips_nan.patch",
     PYTEST + ["tests/test_results_values.py::test_a_set_with_a_value_that_is_not_a_number_fails"],
     1, "a set holding a value that is not a number gave PASS"),
    ("derived_drops_small_group.patch",
     PYTEST + ["tests/test_results_values.py::test_sigma_needs_twenty_samples"], 1,
     "sf_mm 70C 3.6V: 19 samples, needs 20"),
    ("compare_drops_nan.patch",
     PYTEST + ["tests/test_results_values.py::test_compare_report_does_not_drop_a_nan"], 1,
     "compare.report passed a sweep with a point whose model error is not a number"),
    ("compare_reads_refused.patch",
     PYTEST + ["tests/test_results_values.py::test_compare_reads_only_what_check_accepts"], 1,
     "compare read the energy table check refuses"),
    # run hygiene
    ("gitignore_shows_spef.patch",
     PYTEST + ["tests/test_hygiene.py::test_gitignore_hides_generated_outputs"], 1,
     "not ignored: ['blocks/slice/slice.spef']"),
    ("pyyaml_unpinned.patch",
     PYTEST + ["tests/test_hygiene.py::test_every_third_party_import_is_pinned_at_the_venvs_version"],
     1, "imported but not pinned in requirements.txt: {'yaml': 'nudrel/verify/cace_"),
    ("ngspice_threads.patch", PYTEST + ["tests/test_hygiene.py::test_ngspice_runs_with_one_thread"],
     1, "Error: num_" + "threads: no such variable."),   # spelt in two halves: the hygiene
    # test reads every line naming that variable for the value 1
    ("ci_forgets_git.patch",
     PYTEST + ["tests/test_hygiene.py::test_ci_installs_or_checks_every_program_the_repository_starts"],
     1, "neither installed nor checked by .ci/run: {'git'}"),
    ("timeout_outside_guard.patch",
     PYTEST + ["tests/test_hygiene.py::test_every_time_out_is_the_one_hang_guard"], 1,
     "subprocess time-outs outside nudrel.core.tools.run: ['nudrel/report/datasheet.py:"),
    ("test_writes_build.patch", PYTEST + ["tests/test_zz_planted_build.py"], 1,
     "the test session wrote into the repository's build folder"),
    ("python_in_blocks.patch", PYTEST + ["tests/test_hygiene.py::test_no_python_under_blocks"], 1,
     "blocks/devices/summarise.py"),
    ("reference_hashed_name.patch",
     PYTEST + ["tests/test_hygiene.py::test_references_are_the_shared_documents_file_for_file"], 1,
     "000_70fdffc14f9468db.txt"),
    # a write that did not happen fails its point, named, never gives an energy or a time
    ("energy_write_fails.patch", ONE_POINT + ["energy", "tt", "27", "3.3"], 1,
     "FAILED: bench energy (tb_energy.spice) at tt_27C: write failed: the written cell holds q "),
    ("write_sweep_write_fails.patch", ONE_POINT + ["write_sweep", "tt", "27", "3.3"], 1,
     "FAILED: bench write_sweep (tb_write_sweep.spice) at tt_27C_3.3V: write failed within the "
     "pulse: the written cell holds q "),
]


@pytest.mark.parametrize("patch,cmd,status,line", CASES, ids=[c[0] for c in CASES])
def test_planted_defect_is_named(tmp_path, patch, cmd, status, line):
    tree = planted(patch, tmp_path)
    p = subprocess.run(cmd, cwd=tree, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == status, out
    assert line in out, out


def test_unplanted_copy_passes_the_same_commands(tmp_path):
    """No false alarm: the copy without a patch reads its spec (check stops at NO DATA, exit 1,
    not at a spec error, exit 2)."""
    from planted import copy_tree
    tree = copy_tree(tmp_path / "tree")
    p = subprocess.run(CHECK + ["--results", str(tmp_path / "none")], cwd=tree,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "spec error" not in p.stderr, p.stdout + p.stderr
