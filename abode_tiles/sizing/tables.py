import math
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLES = {
    "ihp-sg13g2": {"device": HERE / "device_table.csv", "rhigh": HERE / "rhigh_table.csv"},
}
REGENERATE = "python benches/device_sweep/sweep.py"

DEVICE_TEXT = ("kit", "role", "device", "mos")
DEVICE_NUMBERS = ("w_um", "l_um", "temp_c", "vdd_v", "vg_v", "vs_v", "vd_v", "vb_v", "id_a",
                  "gm_s", "gmb_s", "gds_s", "ig_a", "cgg_f", "css_f")
RHIGH_TEXT = ("kit", "corner")
RHIGH_NUMBERS = ("rsh_ohm_sq", "tc1_per_k", "tc2_per_k2", "tnom_c")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceRow:
    kit: str
    role: str
    device: str
    mos: str
    w_um: float
    l_um: float
    temp_c: float
    vdd_v: float
    vg_v: float
    vs_v: float
    vd_v: float
    vb_v: float
    id_a: float
    gm_s: float
    gmb_s: float
    gds_s: float
    ig_a: float
    cgg_f: float
    css_f: float

    @property
    def vsg_v(self):
        return self.vs_v - self.vg_v

    @property
    def gm_over_id(self):
        return self.gm_s / self.id_a


@dataclass(frozen=True)
class RhighRow:
    kit: str
    corner: str
    rsh_ohm_sq: float
    tc1_per_k: float
    tc2_per_k2: float
    tnom_c: float

    def sheet_ohm_sq(self, temp_c):
        delta = temp_c - self.tnom_c
        return self.rsh_ohm_sq * (1 + self.tc1_per_k * delta + self.tc2_per_k2 * delta ** 2)


# READING
def _table_path(kit, which, path):
    if path is not None:
        return Path(path)
    if kit not in TABLES:
        raise TableError(f"no {which} table for kit {kit!r}, known kits: {', '.join(sorted(TABLES))}")
    return TABLES[kit][which]


def _read(path, text_fields, number_fields, row_type, kit):
    if not path.is_file():
        raise TableError(f"table {path} is missing, regenerate it with `{REGENERATE}`")
    columns = list(text_fields) + list(number_fields)
    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if sorted(fields) != sorted(columns):
                raise TableError(f"{path}:{number}: header {fields} does not match {columns}")
            header = fields
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        record = dict(zip(header, fields))
        for name in number_fields:
            try:
                record[name] = float(record[name])
            except ValueError:
                raise TableError(f"{path}:{number}: {name} is {record[name]!r}, not a number") from None
            if not math.isfinite(record[name]):
                raise TableError(f"{path}:{number}: {name} is {record[name]}, not finite")
        if record["kit"] != kit:
            raise TableError(f"{path}:{number}: row is for kit {record['kit']!r}, not {kit!r}")
        rows.append(row_type(**record))
    if header is None or not rows:
        raise TableError(f"{path}: no rows")
    return rows


def load_device_table(kit="ihp-sg13g2", path=None):
    path = _table_path(kit, "device", path)
    return DeviceTable(_read(path, DEVICE_TEXT, DEVICE_NUMBERS, DeviceRow, kit))


def load_rhigh_table(kit="ihp-sg13g2", path=None):
    path = _table_path(kit, "rhigh", path)
    rows = _read(path, RHIGH_TEXT, RHIGH_NUMBERS, RhighRow, kit)
    table = {row.corner: row for row in rows}
    missing = {"typ", "wcs", "bcs"} - set(table)
    if missing:
        raise TableError(f"{path}: rhigh corners missing: {', '.join(sorted(missing))}")
    return table


# LOOKUP
def interpolate(x, xs, ys):
    if not xs or len(xs) != len(ys):
        raise ValueError("interpolation needs equal, non-empty lists")
    if x < xs[0] or x > xs[-1]:
        raise ValueError(f"{x:.4g} lies outside the swept range {xs[0]:.4g} to {xs[-1]:.4g}")
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            span = xs[k + 1] - xs[k]
            weight = 0.0 if span == 0 else (x - xs[k]) / span
            return ys[k] + weight * (ys[k + 1] - ys[k])
    return ys[-1]


class DeviceTable:
    def __init__(self, rows):
        self.rows = rows

    def select(self, role, mos, temp_c, vdd_v):
        found = [row for row in self.rows if row.role == role and row.mos == mos
                 and math.isclose(row.temp_c, temp_c) and math.isclose(row.vdd_v, vdd_v)]
        if not found:
            raise TableError(f"no {role} rows at {mos}, {temp_c:g} C, {vdd_v:.2f} V; "
                             f"add the condition to the sweep and run `{REGENERATE}`")
        return found

    def one(self, role, mos, temp_c, vdd_v):
        found = self.select(role, mos, temp_c, vdd_v)
        if len(found) != 1:
            raise TableError(f"{len(found)} {role} rows at {mos}, {temp_c:g} C, {vdd_v:.2f} V, expected one")
        return found[0]

    def input_at(self, mos, temp_c, vdd_v, vg_v):
        """Input device row interpolated to gate level vg_v."""
        found = sorted(self.select("input", mos, temp_c, vdd_v), key=lambda row: row.vg_v)
        levels = [row.vg_v for row in found]
        values = {}
        for name in DEVICE_NUMBERS:
            values[name] = interpolate(vg_v, levels, [getattr(row, name) for row in found])
        if all(row.ig_a > 0 for row in found):
            values["ig_a"] = math.exp(interpolate(vg_v, levels, [math.log(row.ig_a) for row in found]))
        return DeviceRow(kit=found[0].kit, role="input", device=found[0].device, mos=mos, **values)
