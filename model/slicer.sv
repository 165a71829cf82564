// StrongARM slicer: offset, trim, threshold, noise and metastability

class Slicer;
  string name;
  real offset_mv;
  real trim_mv[];
  real threshold_mv[];

  function new(ModelParameters parameters, string name, bit monitor);
    this.name = name;
    offset_mv = parameters.scalar({"slicer_", name, "_offset_mv"});
    parameters.vector({"slicer_", name, "_trim_mv"}, trim_mv);
    if (monitor) parameters.vector("thr_mv", threshold_mv);
  endfunction

  // trim -31..+31, threshold -32..+31
  function real level_mv(int trim, int threshold);
    real level = offset_mv + trim_mv[trim + 31];
    if (threshold_mv.size() != 0) level += threshold_mv[threshold + 32];
    return level;
  endfunction

  // Inside the metastability band the decision is a coin toss
  function bit decide(real input_mv, int trim, int threshold, real noise_mv, real meta_mv,
                      Random random);
    real difference = input_mv - level_mv(trim, threshold) + noise_mv * random.gaussian();

    if (difference < meta_mv && difference > -meta_mv) return random.uniform() < 0.5;
    return difference > 0.0;
  endfunction
endclass
