import os
import traceback
from pathlib import Path

import jinja2

from .netlist import subcircuit
from .sizes import BIAS_PORTS, Sizes

SUFFIX = ".sp.j2"


class BenchError(Exception):
    pass


def _line(error: Exception, filename: str) -> int | None:
    """The template line a render error came from, out of the traceback Jinja2 rewrites."""
    lines = [frame.lineno for frame in traceback.extract_tb(error.__traceback__)
             if frame.filename == filename]
    return lines[-1] if lines else None


def _where(path: Path | str, line: int | None) -> str:
    return f"{path} line {line}" if line else str(path)


def render(sizes: Sizes, templates: Path, output: Path, options: str) -> list[Path]:
    """Every templates/NAME.sp.j2 as output/NAME.sp, filled from the sizes."""
    templates, output = Path(templates), Path(output)
    if not templates.is_dir():
        raise BenchError(f"no template folder {templates}")
    names = sorted(path.name for path in templates.glob(f"*{SUFFIX}") if path.is_file())
    if not names:
        raise BenchError(f"{templates} holds no *{SUFFIX} templates")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(templates),
                                     undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    context = {"reference_na": sizes.reference_na,
               "bias": subcircuit("ctia_bias", BIAS_PORTS, sizes.bias),
               "options": options,
               "sizes": sizes}

    # render every deck before writing any, so that one bad template leaves no mixed set
    texts = {}
    for name in names:
        path = templates / name
        filename = os.path.normpath(path)
        try:
            texts[name] = environment.get_template(name).render(context)
        except jinja2.TemplateSyntaxError as error:
            raise BenchError(f"{_where(error.filename or path, error.lineno)}: "
                             f"{error.message}") from None
        except jinja2.UndefinedError as error:
            raise BenchError(f"{_where(path, _line(error, filename))}: {error}") from None
        except UnicodeDecodeError:
            raise BenchError(f"{path}: not UTF-8 text") from None
        except Exception as error:
            raise BenchError(f"{_where(path, _line(error, filename))}: {error}") from error

    output.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        target = output / name.removesuffix(".j2")
        target.write_text(text)
        written.append(target)
    return written
