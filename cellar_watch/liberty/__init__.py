"""Liberty in and out: the shipped library's conventions, its tables as a reference, and our own files.

Reading
    ``read_header(path)``               library-level conventions (units, thresholds, derate, ...)
    ``read_cell_conventions(path, c)``  the groups and pin conventions of one cell, and its timing arcs
    ``read_reference_tables(path, c)``  the timing tables of one cell in SI (for the comparison gate)
    ``read_liberty_file(path)``         a file written by :func:`write_liberty`, back into the object model

The shipped Liberty is large (liberty-parser needs ~8 s for it): what is read from a file is cached as
JSON in a cache folder (argument ``cache_dir``, else ``$CELLAR_WATCH_CACHE``, else ``build/cache``) keyed
by the file's resolved path, mtime and size. One parse fills the cache for the header and every cell.

Writing
    ``write_liberty(lib)``  deterministic text: fixed group/attribute order, 10 significant digits,
    SI converted to the header's units. ``merge(libs_or_paths, name)`` joins per-cell files of one point
    group by group, refusing fragments whose conventions differ.

Inside the object model everything is SI (s, F, V, A, W, ohm); units only appear when writing.
Table values follow the index grid: a 1-D table has one value per index_1 entry, a 2-D table has one
row per index_1 entry and one column per index_2 entry.

Clock gates (e.g. dlclkp, sdlclkp) carry a ``statetable`` group and an internal pin instead of an ff or
latch group: :class:`Sequential` with kind ``'statetable'`` holds it (see its doc).

Modules (everything is re-exported here; use ``from cellar_watch import liberty as lib``)
    ``vocab``   errors, the timing/table vocabulary, number format, units, :class:`Header`
    ``model``   the object model (Template ... Library) and the conventions of a shipped cell
    ``plain``   liberty-parser's groups in a plain JSON-able form, parsing, the JSON cache
    ``reader``  building the model from plain groups; the public readers
    ``writer``  validation and the deterministic writer
    ``merge``   joining per-cell libraries
"""
from __future__ import annotations

from .vocab import (
    RISE_FALL, LibertyError, LibertyMergeError, TimingType, TimingSense, TableKind, VARIABLE_QUANTITY,
    Unit, Define, Header, format_number,
    _rf, _TABLE_ORDER, _PREFIX_EXP, _UNIT_SUFFIX, _UNIT_RE, _THRESHOLDS, _UNITS,
)
from .model import (
    Template, Table, Timing, Pin, PgPin, Sequential, TestPin, TestCell, Cell, OperatingConditions, Library,
    PinConvention, Arc, CellConventions, template_for, PIN_CAPACITANCES, SEQUENTIAL_KINDS,
    _SEQ_ORDER, _SEQ_EXPRESSIONS, _floats, _TEMPLATE_STYLE,
)
from .plain import (
    CACHE_ENV, DEFAULT_CACHE, _CACHE_VERSION, _SKIP_GROUPS, _plain_value, _plain, _Node, _num, _str,
    _bool, _number_list, _parse_file, _cache_root, _file_key, _MEMO, _safe, _fill_cache, _cached,
    _cell_plain,
)
from .reader import (
    read_header, read_cell_conventions, read_reference_tables, read_liberty_file,
    _header_from, _templates_from, _table_from, _sequential_from, _pg_pins_from, _opt_str, _pin_basics,
    _timing_basics, _table_groups, _cell_from, _NOTE, _notes_in,
)
from .writer import (
    write_liberty, _IDENT, _EXPR_OK, _names_in, _validate, _q, _nums, _Out, _write_table, _VDDP_DEFINE,
)
from .merge import merge, _header_faults, _template_text

__all__ = [
    "LibertyError", "LibertyMergeError",
    "TimingType", "TimingSense", "TableKind", "RISE_FALL",
    "Unit", "Define", "Header", "Table", "Template", "Timing", "Pin", "PgPin", "Sequential", "TestPin", "TestCell", "Cell",
    "OperatingConditions", "Library", "PinConvention", "Arc", "CellConventions",
    "template_for", "read_header", "read_cell_conventions", "read_reference_tables",
    "read_liberty_file", "write_liberty", "merge", "format_number", "CACHE_ENV",
]
