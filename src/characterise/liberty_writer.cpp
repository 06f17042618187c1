#include "liberty_writer.hpp"

#include <cstdio>
#include <sstream>

namespace wd {

namespace {

std::string num(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.10f", value);
    return text;
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (std::size_t k = 0; k < values.size(); ++k)
        text += (k ? ", " : "") + num(values[k]);
    return text;
}

void table(std::ostringstream& out, const std::string& indent, const std::string& kind, const std::string& templ,
           const LibertyTable& t)
{
    out << indent << kind << " (\"" << templ << "\") {\n"
        << indent << "    index_1(\"" << list(t.index_1) << "\");\n"
        << indent << "    index_2(\"" << list(t.index_2) << "\");\n"
        << indent << "    values(";
    for (std::size_t i = 0; i < t.values.size(); ++i)
        out << (i ? ", \\\n" + indent + "        " : "") << "\"" << list(t.values[i]) << "\"";
    out << ");\n" << indent << "}\n";
}

void pg_pins(std::ostringstream& out)
{
    out << "        pg_pin (\"VGND\") {\n"
           "            pg_type : \"primary_ground\";\n"
           "            related_bias_pin : \"VNB\";\n"
           "            voltage_name : \"VGND\";\n"
           "        }\n"
           "        pg_pin (\"VNB\") {\n"
           "            pg_type : \"pwell\";\n"
           "            physical_connection : \"device_layer\";\n"
           "            voltage_name : \"VNB\";\n"
           "        }\n"
           "        pg_pin (\"VPB\") {\n"
           "            pg_type : \"nwell\";\n"
           "            physical_connection : \"device_layer\";\n"
           "            voltage_name : \"VPB\";\n"
           "        }\n"
           "        pg_pin (\"VPWR\") {\n"
           "            pg_type : \"primary_power\";\n"
           "            related_bias_pin : \"VPB\";\n"
           "            voltage_name : \"VPWR\";\n"
           "        }\n";
}

void cell_text(std::ostringstream& out, const CellTiming& c)
{
    const std::string output = c.inverting ? "Y" : "X";
    out << "\n    cell (\"" << c.cell << "\") {\n"
        << "        leakage_power () {\n"
        << "            value : " << num(c.leakage_high) << ";\n"
        << "            when : \"A\";\n"
        << "        }\n"
        << "        leakage_power () {\n"
        << "            value : " << num(c.leakage_low) << ";\n"
        << "            when : \"!A\";\n"
        << "        }\n"
        << "        area : " << num(c.area) << ";\n"
        << "        cell_leakage_power : " << num((c.leakage_low + c.leakage_high) / 2) << ";\n";
    pg_pins(out);
    out << "        pin (\"A\") {\n"
        << "            capacitance : " << num((c.rise_capacitance + c.fall_capacitance) / 2) << ";\n"
        << "            direction : \"input\";\n"
        << "            fall_capacitance : " << num(c.fall_capacitance) << ";\n"
        << "            max_transition : 1.5000000000;\n"
        << "            related_ground_pin : \"VGND\";\n"
        << "            related_power_pin : \"VPWR\";\n"
        << "            rise_capacitance : " << num(c.rise_capacitance) << ";\n"
        << "        }\n"
        << "        pin (\"" << output << "\") {\n"
        << "            direction : \"output\";\n"
        << "            function : \"" << (c.inverting ? "(!A)" : "(A)") << "\";\n"
        << "            internal_power () {\n";
    table(out, "                ", "fall_power", "power_outputs_1", c.fall_power);
    out << "                related_pin : \"A\";\n";
    table(out, "                ", "rise_power", "power_outputs_1", c.rise_power);
    out << "            }\n"
        << "            max_capacitance : " << num(c.max_capacitance) << ";\n"
        << "            max_transition : 1.5000000000;\n"
        << "            power_down_function : \"(!VPWR + VGND)\";\n"
        << "            related_ground_pin : \"VGND\";\n"
        << "            related_power_pin : \"VPWR\";\n"
        << "            timing () {\n";
    table(out, "                ", "cell_fall", "del_1_7_7", c.cell_fall);
    table(out, "                ", "cell_rise", "del_1_7_7", c.cell_rise);
    table(out, "                ", "fall_transition", "del_1_7_7", c.fall_transition);
    out << "                related_pin : \"A\";\n";
    table(out, "                ", "rise_transition", "del_1_7_7", c.rise_transition);
    out << "                timing_sense : \"" << (c.inverting ? "negative_unate" : "positive_unate") << "\";\n"
        << "                timing_type : \"combinational\";\n"
        << "            }\n"
        << "        }\n"
        << "    }\n";
}

}  // namespace

std::string liberty_text(const Corner& corner, const std::vector<CellTiming>& cells, const std::string& generator_line)
{
    const std::string vdd = num(corner.vdd), temp = num(corner.temp);
    std::ostringstream out;
    out << "/* " << generator_line << " */\n"
        << "library (\"widedrive__" << corner.name << "\") {\n"
        << "    technology(\"cmos\");\n"
        << "    delay_model : \"table_lookup\";\n"
        << "    time_unit : \"1ns\";\n"
        << "    voltage_unit : \"1V\";\n"
        << "    leakage_power_unit : \"1nW\";\n"
        << "    current_unit : \"1mA\";\n"
        << "    pulling_resistance_unit : \"1kohm\";\n"
        << "    capacitive_load_unit(1.0000000000, \"pf\");\n"
        << "    revision : 1.0000000000;\n"
        << "    default_cell_leakage_power : 0.0000000000;\n"
        << "    default_fanout_load : 1.0000000000;\n"
        << "    default_inout_pin_cap : 0.0000000000;\n"
        << "    default_input_pin_cap : 0.0000000000;\n"
        << "    default_max_transition : 1.5000000000;\n"
        << "    default_output_pin_cap : 0.0000000000;\n"
        << "    default_leakage_power_density : 0.0000000000;\n"
        << "    default_operating_conditions : \"" << corner.name << "\";\n"
        << "    operating_conditions (\"" << corner.name << "\") {\n"
        << "        voltage : " << vdd << ";\n"
        << "        process : 1.0000000000;\n"
        << "        temperature : " << temp << ";\n"
        << "        tree_type : \"balanced_tree\";\n"
        << "    }\n"
        << "    power_lut_template (\"power_outputs_1\") {\n"
        << "        variable_1 : \"input_transition_time\";\n"
        << "        variable_2 : \"total_output_net_capacitance\";\n"
        << "        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n"
        << "        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n"
        << "    }\n"
        << "    lu_table_template (\"del_1_7_7\") {\n"
        << "        variable_1 : \"input_net_transition\";\n"
        << "        variable_2 : \"total_output_net_capacitance\";\n"
        << "        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n"
        << "        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n"
        << "    }\n"
        << "    voltage_map(\"VGND\", 0.0000000000);\n"
        << "    voltage_map(\"VNB\", 0.0000000000);\n"
        << "    voltage_map(\"VPB\", " << vdd << ");\n"
        << "    voltage_map(\"VPWR\", " << vdd << ");\n"
        << "    input_threshold_pct_fall : 50.000000000;\n"
        << "    input_threshold_pct_rise : 50.000000000;\n"
        << "    nom_process : 1.0000000000;\n"
        << "    nom_temperature : " << temp << ";\n"
        << "    nom_voltage : " << vdd << ";\n"
        << "    output_threshold_pct_fall : 50.000000000;\n"
        << "    output_threshold_pct_rise : 50.000000000;\n"
        << "    slew_derate_from_library : 1.0000000000;\n"
        << "    slew_lower_threshold_pct_fall : 20.000000000;\n"
        << "    slew_lower_threshold_pct_rise : 20.000000000;\n"
        << "    slew_upper_threshold_pct_fall : 80.000000000;\n"
        << "    slew_upper_threshold_pct_rise : 80.000000000;\n";
    for (const auto& c : cells)
        cell_text(out, c);
    out << "}\n";
    return out.str();
}

}  // namespace wd
