from dataclasses import dataclass
from pathlib import Path

from kotka_sizer import netlist, ngspice, vce
from kotka_sizer import variables as variables_module


@dataclass
class Bench:
    name: str
    template: str
    circuit: str  # parametric, rendered once
    npn: tuple = ()  # instance paths of the npn13G2 that it holds

    def checked(self, result):
        """A run's result, failed when the bench holds an npn13G2 and the run lacks its VCE figures."""
        return vce.check(result, self.npn)


def templates_of(config):
    """The template of every bench of the configuration that has one."""
    found = {}
    for name, deck in config.benches.items():
        template = netlist.bench_template(deck)
        if template is not None:
            found[name] = template
    return found


def prepare(config, design, variables, templates=None):
    """The parametric cells and the circuits of every bench that has a template.

    templates maps a bench name to its template, in place of the configuration's benches.
    """
    parametric = variables_module.parametrize(design, variables)
    cell = "".join(netlist.render(parametric, template) for template in netlist.CELL_TEMPLATES)
    benches = {}
    for name, template in (templates if templates is not None else templates_of(config)).items():
        circuit, _ = netlist.split_deck(netlist.render(parametric, template))
        benches[name] = Bench(name, template, circuit, tuple(vce.devices(circuit, cell)))
    # A variable may move only benches that this run leaves out (the buffer's
    # current moves only the buffer bench), so every bench template counts.
    others = [netlist.render(parametric, template) for template in netlist.bench_templates()
              if template not in {bench.template for bench in benches.values()}]
    variables_module.check_used(variables, [cell] + [bench.circuit for bench in benches.values()] + others)
    return cell, benches


def commands(design, variables, bench, values):
    """The bench's control lines rendered at one candidate."""
    numeric = variables_module.apply(design, values, variables)
    return netlist.split_deck(netlist.render(numeric, bench.template))[1]


def evaluate(config, design, variables, candidates, folder, bench_names=None, corners=None, samples=(None,),
             jobs_at_once=None, progress=None, ngspice_command="ngspice"):
    """Every candidate on every bench, corner and sample; one batch a bench, corner and sample.

    Returns {(bench, corner, sample): [Result of each candidate]}.
    """
    for number, values in enumerate(candidates):
        variables_module.check(values, variables, where=f"candidate {number}")
    cell, benches = prepare(config, design, variables)
    names = bench_names if bench_names is not None else list(benches)
    missing = [name for name in names if name not in benches]
    if missing:
        raise ngspice.RunnerError(f"benches without a template: {', '.join(missing)}")
    defaults = variables_module.defaults(variables, design)
    corners = corners if corners is not None else config.spec.corners

    jobs = []
    for name in names:
        bench = benches[name]
        runs = [ngspice.Candidate(dict(defaults, **values), commands(design, variables, bench, values))
                for values in candidates]
        for corner in corners:
            for sample in samples:
                where = Path(folder) / name / (corner.name if sample is None else f"{corner.name}.{sample}")
                batch = ngspice.Batch(where, bench.circuit, cell, corner, defaults, sample=sample,
                                      options=config.options, ngspice=ngspice_command)
                jobs.append(((name, corner.name, sample), batch, runs))

    def checked(done, total, key, results):
        for result in results:
            benches[key[0]].checked(result)
        if progress:
            progress(done, total, key, results)
    return ngspice.run_batches(jobs, jobs_at_once, checked)
