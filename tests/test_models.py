import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "models"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT = Path(PDK_ROOT) / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
LIBRARY = COMBINED / "sky130.lib.spice"
LIMITS = ROOT / "signoff" / "arkos.limits.toml"

DECK_TYPES = {".sch", ".sym", ".spice", ".sp", ".spi", ".cir", ".net"}
SCRIPT_TYPES = {".tcl", ".py", ".sh", ".toml", ".yaml", ".yml", ".mk", ".patch", ".json"}
SCRIPT_NAMES = {"Makefile", "xschemrc", ".spiceinit", "spiceinit", "run"}
SKIPPED = {".git", "build", ".venv", "venv", "__pycache__", ".pytest_cache"}
# the checker's own inputs name the legacy library on purpose
OWN = {CASES, Path(__file__).resolve()}

LEGACY = re.compile(r"libs\.tech\W{1,6}ngspice", re.I)
OTHER_KIT = re.compile(r"(?:^|[/\s\"'])([\w.-]+)/libs\.tech/")
MODEL_PATH = re.compile(
    r"[^\s'\"(){}=,]*(?:libs\.tech/combined|libs\.ref/[^\s/'\"]+/spice)[^\s'\"(){},]*"
    r"|[^\s'\"(){}=,]+\.(?:lib\.spice|pm3\.spice|model\.spice)\b")
SPICE_CARD = re.compile(r"^[ \t]*\.(lib|include|inc)\b[ \t]*(\S*)[ \t]*(\S*)", re.I | re.M)
XSCHEM_CARD = re.compile(r"(?:^[ \t]*|(?:value|format)=[\"{](?:tcleval\()?|tcleval\()"
                         r"\.(lib|include|inc)\b[ \t]*([^\s\"}]*)[ \t]*([^\s\"})]*)", re.I | re.M)
OWN_MODEL = re.compile(r"^[ \t]*\.model[ \t]+sky130\w*", re.I | re.M)
CORNER_SYMBOL = re.compile(r"^C \{[^}]*corner\.sym\}[^{\n]*\{([^}]*)\}", re.M)
PASSIVE = re.compile(r"continuous/parameters_(res|cap)_(low|high|nom)\.spice")
MODEL_FILE = re.compile(r"(?:model[^/]*|\.(?:lib|mod|pm|l))$", re.I)
PLACEHOLDER = re.compile(r"^(@\w+|\{\w+\}|\$\w+|CACE\{\w+\})$")
SUBSTITUTIONS = [
    (re.compile(r"\\?\$(?:::)?env\(PDK_ROOT\)|\$\{PDK_ROOT\}|\$\(PDK_ROOT\)|\\?\$PDK_ROOT\b|CACE\{PDK_ROOT\}"), PDK_ROOT),
    (re.compile(r"\\?\$(?:::)?env\(PDK\)|\$\{PDK\}|\\?\$(?:::)?PDK\b|CACE\{PDK\}"), "sky130A"),
]
MODELS_VARIABLE = re.compile(r"\\?\$(?:::)?\{?SKYWATER_MODELS\}?")


class ModelError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: not found")
    data = path.read_bytes()
    if b"\0" in data:
        raise ModelError(f"{path}: garbled, not a text file")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ModelError(f"{path}: garbled, {error}")


def kit_sections():
    if not LIBRARY.is_file():
        raise ModelError(f"the combined library {LIBRARY} is missing (PDK_ROOT={PDK_ROOT!r})")
    return set(re.findall(r"^\.lib[ \t]+(\w+)[ \t]*$", LIBRARY.read_text(), re.M))


def skywater_models():
    """Where $::SKYWATER_MODELS points after the kit's xschemrc and the project's own."""
    value = None
    for rc in (KIT / "libs.tech" / "xschem" / "xschemrc", ROOT / "xschemrc"):
        if rc.is_file():
            for line in rc.read_text().splitlines():
                match = re.match(r"\s*set\s+SKYWATER_MODELS\s+(\S+)", line)
                if match:
                    value = match[1]
    if value is None:
        raise ModelError("no xschemrc sets SKYWATER_MODELS")
    return value


def resolve(path):
    for pattern, value in SUBSTITUTIONS:
        path = pattern.sub(lambda match: value, path)
    if MODELS_VARIABLE.search(path):
        target = resolve(skywater_models())
        path = MODELS_VARIABLE.sub(lambda match: target, path)
    return path.lstrip("\\")


def model_path_problem(path, line=""):
    """Why a path that names model files is not the combined library, or None."""
    path = resolve(path)
    for kit in OTHER_KIT.findall(path):
        if kit != "sky130A" and not kit.startswith(("$", "{")) and "(" not in kit:
            return f"names kit {kit}, not sky130A"
    if "libs.ref/" in path:
        return "names a model file outside the combined library"
    if path.endswith("libs.tech/combined") or path.endswith("libs.tech/combined/"):
        return None
    if path.endswith("libs.tech/combined/sky130.lib.spice"):
        return None
    if PASSIVE.search(path) and "libs.tech/combined/continuous/" in path:
        return None
    if path == "sky130.lib.spice" and re.search(r"\bcombined\b", line) and not LEGACY.search(line):
        return None
    return "names a model file other than libs.tech/combined/sky130.lib.spice"


def check_file(path):
    """Checks one project file. Returns the model loads of a deck as (card, path, section); raises ModelError."""
    path = Path(path)
    text = read_text(path)
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        if LEGACY.search(line):
            problems.append(f"line {number}: names the legacy model library libs.tech/ngspice")
            continue
        for found in MODEL_PATH.findall(line):
            problem = model_path_problem(found, line)
            if problem:
                problems.append(f"line {number}: {found} {problem}")
    loads = []
    if path.suffix in DECK_TYPES:
        if path.suffix in (".sch", ".sym") and not text.startswith("v {xschem version="):
            raise ModelError(f"{path}: garbled, not an xschem file")
        loads, deck_problems = deck_loads(text, XSCHEM_CARD if path.suffix in (".sch", ".sym") else SPICE_CARD)
        problems += deck_problems
    if problems:
        raise ModelError(f"{path}: " + "; ".join(problems))
    return loads


def deck_loads(text, cards):
    sections = kit_sections()
    loads, problems = [], []
    for match in cards.finditer(text):
        card, target, section = match[1].lower(), match[2].strip("\"'"), match[3].strip("\"'")
        where = f"line {text.count(chr(10), 0, match.start()) + 1}"
        if not target:
            problems.append(f"{where}: garbled .{card} card without a file")
            continue
        resolved = resolve(target)
        if card == "lib":
            problem = model_path_problem(target)
            if not resolved.endswith("libs.tech/combined/sky130.lib.spice"):
                problem = problem or "loads a library other than libs.tech/combined/sky130.lib.spice"
            if problem:
                problems.append(f"{where}: .lib {target} {problem}")
            elif not section:
                problems.append(f"{where}: garbled .lib card without a section")
            elif section not in sections and not PLACEHOLDER.match(section):
                problems.append(f"{where}: the combined library has no section {section}")
            loads.append(("lib", resolved, section))
        elif MODEL_PATH.fullmatch(target) or "libs.tech" in resolved or MODEL_FILE.search(resolved):
            if not (PASSIVE.search(resolved) and "libs.tech/combined/continuous/" in resolved):
                problems.append(f"{where}: .include {target} loads models outside the combined library's sections")
            else:
                loads.append(("include", resolved, ""))
    for match in CORNER_SYMBOL.finditer(text):
        corner = re.search(r"\bcorner=(\S+)", match[1])
        section = corner[1] if corner else "tt"
        problem = model_path_problem("$::SKYWATER_MODELS/sky130.lib.spice")
        if problem:
            problems.append(f"corner.sym: {problem}")
        elif section not in sections:
            problems.append(f"corner.sym: the combined library has no section {section}")
        loads.append(("lib", resolve("$::SKYWATER_MODELS/sky130.lib.spice"), section))
    for match in OWN_MODEL.finditer(text):
        problems.append(f"own copy of a kit model: {match[0].strip()}")
    libraries = [load for load in loads if load[0] == "lib"]
    if len(libraries) > 1:
        problems.append(f"loads the model library {len(libraries)} times ({', '.join(load[2] for load in libraries)})")
    if any(load[0] == "include" for load in loads) and not libraries:
        problems.append("loads passive parameters without the combined library")
    return loads, problems


def check_deck(path):
    """A deck must load the combined library exactly once."""
    loads = check_file(path)
    if not any(load[0] == "lib" for load in loads):
        raise ModelError(f"{path}: loads no model library")
    return loads


def project_files():
    found = []
    for folder, names, files in os.walk(ROOT):
        names[:] = sorted(name for name in names if name not in SKIPPED and Path(folder, name) not in OWN)
        for name in sorted(files):
            path = Path(folder, name)
            if path in OWN:
                continue
            if path.suffix in DECK_TYPES | SCRIPT_TYPES or name in SCRIPT_NAMES:
                found.append(path)
    return found


def bench_decks():
    decks = sorted((ROOT / "benches").glob("*.sch"))
    decks += sorted(path for path in (ROOT / "cace").rglob("*") if path.suffix in DECK_TYPES) \
        if (ROOT / "cace").is_dir() else []
    return decks


def make(*arguments):
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "-s", "--no-print-directory", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


# checker on its own cases
@pytest.mark.parametrize("name, sections", [
    ("combined.spice", ["tt"]),
    ("combined.sch", ["tt"]),
    ("corner_symbol.sch", ["ss"]),
    ("passives.spice", ["ss", ""]),
    ("cace_template.spice", ["CACE{corner}"]),
    ("no_models.spice", []),
])
def test_case_passes(name, sections):
    loads = check_file(CASES / name)
    assert [load[2] for load in loads] == sections
    for card, path, _ in loads:
        assert path.startswith(str(COMBINED))


@pytest.mark.parametrize("name, message", [
    ("legacy.spice", "legacy model library"),
    ("legacy.sch", "legacy model library"),
    ("legacy.tcl", "legacy model library"),
    ("legacy.py", "legacy model library"),
    ("nokit.spice", "names kit nokit"),
    ("other_model.spice", "outside the combined library"),
    ("own_model.spice", "own copy of a kit model"),
    ("two_sections.spice", "loads the model library 2 times"),
    ("bad_section.spice", "no section nosuch"),
    ("corner_bad_section.sch", "no section nosuch"),
    ("part_of_library.spice", "outside the combined library's sections"),
    ("own_model_file.spice", "outside the combined library's sections"),
    ("truncated.spice", "garbled .lib card without a section"),
    ("garbled.sch", "garbled, not an xschem file"),
])
def test_case_fails(name, message):
    with pytest.raises(ModelError, match=re.escape(message)):
        check_file(CASES / name)


def test_missing_file_fails():
    with pytest.raises(ModelError, match="not found"):
        check_file(CASES / "missing.spice")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"* title\n.lib \xff\xfe\x00\x01 tt\n")
    with pytest.raises(ModelError, match="garbled"):
        check_file(path)


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "latin.spice"
    path.write_bytes(b"* title \xe9\xe8\n")
    with pytest.raises(ModelError, match="garbled"):
        check_file(path)


def test_deck_without_models_fails():
    with pytest.raises(ModelError, match="loads no model library"):
        check_deck(CASES / "no_models.spice")


def test_absolute_path_passes(tmp_path):
    path = tmp_path / "absolute.spice"
    path.write_text(f"* absolute\n.lib {LIBRARY} ff\n.end\n")
    assert check_deck(path) == [("lib", str(LIBRARY), "ff")]


def test_absolute_legacy_path_fails(tmp_path):
    path = tmp_path / "absolute.spice"
    legacy = KIT / "libs.tech" / "ngspice" / "sky130.lib.spice"
    path.write_text(f"* absolute\n.lib {legacy} tt\n.end\n")
    with pytest.raises(ModelError, match="legacy model library"):
        check_file(path)


# the project's own files
def test_project_files():
    files = project_files()
    assert ROOT / "Makefile" in files, "the scan did not reach the Makefile"
    problems = []
    for path in files:
        try:
            check_file(path)
        except ModelError as error:
            problems.append(str(error))
    assert not problems, "\n".join(problems)


def test_bench_sources():
    decks = bench_decks()
    assert decks, "no bench under benches/ or cace/ to check"
    problems = []
    for path in decks:
        try:
            check_deck(path)
        except ModelError as error:
            problems.append(str(error))
    assert not problems, "\n".join(problems)


@pytest.mark.built
def test_built_decks():
    sources = sorted((ROOT / "benches").glob("*.sch"))
    decks = sorted((ROOT / "build" / "benches").glob("*.spice"))
    assert decks, "no deck under build/benches to check; run make benches first"
    missing = [path.stem for path in sources if not (ROOT / "build" / "benches" / f"{path.stem}.spice").is_file()]
    assert not missing, f"benches not built: {', '.join(missing)}"
    problems = []
    for path in decks:
        try:
            check_deck(path)
        except ModelError as error:
            problems.append(str(error))
    assert not problems, "\n".join(problems)


# the plain-ngspice fallback
@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
def test_wrapper(tmp_path, corner):
    result = make("simdeck", "BENCH=probe", f"CORNER={corner['name']}", f"SIM_DECK={CASES / 'bench.spice'}",
                  f"SIM_DIR={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    deck = tmp_path / "deck.spice"
    loads = check_deck(deck)
    text = deck.read_text()
    passives = corner.get("res", "typ")
    expected = [("lib", str(LIBRARY), corner["process"])]
    if passives != "typ":
        expected += [("include", str(COMBINED / "continuous" / f"parameters_{part}_{corner[part]}.spice"), "")
                     for part in ("res", "cap")]
    assert loads == expected
    assert text.splitlines()[0] == (CASES / "bench.spice").read_text().splitlines()[0]
    assert re.search(rf"^\.temp {corner['temp']}$", text, re.M)
    assert re.search(rf"^\.param vdd={corner['vdd']}$", text, re.M)
    assert "* make sim dropped: .lib" in text
    assert "* make sim dropped: .param vdd=1.2" in text
    assert "* make sim dropped: .temp 27" in text
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_wrapper_by_process(tmp_path):
    result = make("simdeck", "BENCH=probe", "CORNER=ff", f"SIM_DECK={CASES / 'bench.spice'}", f"SIM_DIR={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "* corner ff_hot: ff, vdd 1.26 V, 125 C, passives low" in (tmp_path / "deck.spice").read_text()


@pytest.mark.parametrize("arguments, message", [
    (["CORNER=nosuch"], "corner nosuch not found"),
    ([f"KIT={Path(PDK_ROOT) / 'nokit'}"], "nokit"),
    ([f"SIM_DECK={CASES / 'missing.spice'}"], "not found"),
], ids=["corner", "kit", "deck"])
def test_wrapper_cannot_run(tmp_path, arguments, message):
    result = make("simdeck", "BENCH=probe", "CORNER=tt", f"SIM_DECK={CASES / 'bench.spice'}", f"SIM_DIR={tmp_path}",
                  *arguments)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "deck.spice").exists()


def test_sim_applies_passives(tmp_path):
    # ss_cold and fs_cold share vdd and temperature, so only the high passives lower the current
    current = {}
    for name in ("ss_cold", "fs_cold"):
        result = make("sim", "BENCH=probe", f"CORNER={name}", f"SIM_DECK={CASES / 'bench.spice'}",
                      f"SIM_DIR={tmp_path / name}", "NETLISTS=", "SIM_NETLISTS=")
        assert result.returncode == 0, result.stdout + result.stderr
        figures = dict(re.findall(r"^(\w+) = (\S+)$", (tmp_path / name / "figures.txt").read_text(), re.M))
        assert float(figures["vdd_seen"]) == pytest.approx(1.14)
        current[name] = float(figures["ires"])
    assert current["ss_cold"] < 0.95 * current["fs_cold"]
