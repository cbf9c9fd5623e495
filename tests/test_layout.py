# ----------------------------------------------------------------------------------------------
# test_layout.py: the core's wiring aims, with and without a planted fault
# ----------------------------------------------------------------------------------------------
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON_EXE = os.environ.get('PYTHON_EXE', '/opt/eda/bin/python3')
ENV = dict(os.environ, PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'))


def core(tmp_path, patch=None):
    """layout/core.py run in a copy of layout/, the patch applied first."""
    assert shutil.which(PYTHON_EXE), 'PYTHON_EXE %s is not on this machine' % PYTHON_EXE
    shutil.copytree(os.path.join(ROOT, 'layout'), tmp_path / 'layout')
    if patch:
        assert shutil.which('patch'), 'patch is not on this machine'
        subprocess.run(['patch', '-p1', '--batch', '-i', os.path.join(ROOT, 'tests', 'faults', patch)],
                       cwd=tmp_path, check=True)
    return subprocess.run([PYTHON_EXE, 'layout/core.py'], cwd=tmp_path, env=ENV, capture_output=True,
                          text=True, timeout=600)


def test_core_vias_misses_the_phi_aim(tmp_path):
    done = core(tmp_path, 'core_vias.patch')
    assert done.returncode != 0 and 'past its aims: |phi_E - phi_B| of the wiring' in done.stderr, done.stderr


def test_core_meets_its_aims(tmp_path):
    done = core(tmp_path)
    assert done.returncode == 0, done.stderr
