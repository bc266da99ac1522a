{% macro junctions(w) %}AD={{ '%.4g' % (w * 0.29) }} AS={{ '%.4g' % (w * 0.29) }} PD={{ '%.4g' % (2 * (w + 0.29)) }} PS={{ '%.4g' % (2 * (w + 0.29)) }}{% endmacro %}
