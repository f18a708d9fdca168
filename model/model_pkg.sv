// -----------------------------------------------------------------------------
// model_pkg.sv    Parameters and random numbers of the model
// -----------------------------------------------------------------------------

package model_pkg;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN    = 273.15;
  localparam real TWO_PI    = 6.283185307179586;
  localparam int  UNITS     = 513;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  // One line a parameter: name, count, then count values. Blocks look a name
  // up once and read its values by number afterwards.
  localparam int TABLES = 64;
  localparam int ENTRIES = 512;

  string names   [TABLES];
  int    lengths [TABLES];
  real   store   [TABLES][ENTRIES];
  int    tables;

  function automatic void load();
    string path, name;
    int    handle, found, count;
    real   number;

    if (tables != 0) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params file given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: cannot open %s", path);
    forever begin
      found = $fscanf(handle, "%s %d", name, count);
      if (found <= 0) break;
      if (found != 2 || count < 1 || count > ENTRIES || tables == TABLES)
        $fatal(1, "model: garbled line in %s near %s", path, name);
      for (int i = 0; i < count; i++) begin
        if ($fscanf(handle, "%g", number) != 1) $fatal(1, "model: %s in %s is short", name, path);
        store[tables][i] = number;
      end
      names[tables]   = name;
      lengths[tables] = count;
      tables++;
    end
    $fclose(handle);
    if (tables == 0) $fatal(1, "model: %s holds no parameters", path);
  endfunction

  function automatic int find(string name);
    load();
    for (int id = 0; id < tables; id++)
      if (names[id] == name) return id;
    $fatal(1, "model: parameter %s missing", name);
    return 0;
  endfunction

  function automatic real value(string name);
    return store[find(name)][0];
  endfunction

  function automatic real option(string name, real fallback);
    real number;
    if ($value$plusargs({name, "=%f"}, number)) return number;
    return fallback;
  endfunction

  // Piecewise linear over the axis, held flat beyond its ends. A table of
  // several rows keeps them one after another.
  function automatic real interpolate(int axis, int table_id, real x, int row = 0);
    int  points = lengths[axis];
    int  base   = row * points;
    int  i;
    real share;

    if (x <= store[axis][0]) return store[table_id][base];
    if (x >= store[axis][points - 1]) return store[table_id][base + points - 1];
    i = 0;
    while (store[axis][i + 1] < x) i++;
    share = (x - store[axis][i]) / (store[axis][i + 1] - store[axis][i]);
    return store[table_id][base + i] + share * (store[table_id][base + i + 1] - store[table_id][base + i]);
  endfunction

  function automatic void check_table(int axis, int table_id, int rows);
    if (lengths[table_id] != rows * lengths[axis] || lengths[axis] < 2)
      $fatal(1, "model: table %s does not fit axis %s", names[table_id], names[axis]);
    for (int i = 1; i < lengths[axis]; i++)
      if (store[axis][i] <= store[axis][i - 1]) $fatal(1, "model: axis %s does not rise", names[axis]);
  endfunction

  // ---------------------------------------------------------------------------
  // Random numbers
  // ---------------------------------------------------------------------------
  // xorshift64 seeded through splitmix64, so that streams of neighbouring
  // seeds, draws and instances do not overlap.
  function automatic longint unsigned scramble(longint unsigned x);
    x = x + 64'h9e3779b97f4a7c15;
    x = (x ^ (x >> 30)) * 64'hbf58476d1ce4e5b9;
    x = (x ^ (x >> 27)) * 64'h94d049bb133111eb;
    return x ^ (x >> 31);
  endfunction

  function automatic longint unsigned stream(int draw, int instance_id);
    longint unsigned seed;
    longint unsigned state;
    seed  = longint'(option("seed", 1.0));
    state = scramble(scramble(scramble(seed) ^ longint'(draw)) ^ longint'(instance_id));
    return (state == 0) ? 64'h2545f4914f6cdd1d : state;
  endfunction

  // The generators take their state by value and the caller steps it with
  // skip(). With --timing, Verilator 5.046 did not write an inout state back
  // from a function called in an always block, so every draw was the same.
  function automatic longint unsigned next(longint unsigned state);
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    return state ^ (state << 17);
  endfunction

  function automatic real uniform(longint unsigned state);
    return (real'(next(state) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Standard normal from the two numbers after state
  function automatic real gauss(longint unsigned state);
    real radius = $sqrt(-2.0 * $ln(uniform(state)));
    return radius * $cos(TWO_PI * uniform(next(state)));
  endfunction

  function automatic longint unsigned skip(longint unsigned state);
    return next(next(state));
  endfunction

endpackage
